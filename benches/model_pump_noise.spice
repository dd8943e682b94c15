* model bench: the pump's output current noise with UP on, then DN on, at one code and VCTRL. With
* both switches off the loop sets PG and VD; switches then hold both there, as the 10 pF on VD does
* over a short pulse. HS reads VCTRL's current as a voltage, 1 V an ampere, for .noise (VNIN: its
* nominal input, which nothing reads).
xcp vdd 0 up upb dn dnb ib icp0 icp1 icp2 icp3 icp4 icp5 vctrl cp
vdd vdd 0 {vdd}
ib vdd ib 15u
vc vctrl 0 @VC@
hs sense 0 vc 1
rs sense 0 1g
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
@CODE@
vhp hp 0 0.9
vhd hd 0 0.9
vhold hold 0 0
rhold hold 0 10k
shp xcp.pg hp hold 0 swhold
shd xcp.vd hd hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1m roff=1e15
.options method=trap
.control
op
let pg = v(xcp.pg)
let vdx = v(xcp.vd)
alter vhp dc = $&pg
alter vhd dc = $&vdx
alter vhold dc = @VDD@
alter vup dc = @VDD@
alter vupb dc = 0
noise v(sense) vnin dec 10 1k 1g
setplot noise1
wrdata @OUT@_up.txt onoise_spectrum
alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = @VDD@
alter vdnb dc = 0
noise v(sense) vnin dec 10 1k 1g
setplot noise3
wrdata @OUT@_dn.txt onoise_spectrum
.endc
