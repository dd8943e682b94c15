* model bench: the pump's output current noise with UP on, then DN on, at one code and VCTRL. A run
* with both switches off gives PG and VD as the loop sets them; a second holds them there by
* sources, as the 10 pF on VD does over a short pulse, and runs .noise. ngspice's switches, which
* hold them in the DC deck, stay open in .noise, where the loop's noise then swamps the pump's.
* HS reads VCTRL's current as a voltage, 1 V an ampere; VNIN is .noise's nominal input.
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
@HOLD@
.options method=trap
.control
@CONTROL@
.endc
