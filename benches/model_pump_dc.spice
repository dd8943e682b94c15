* pump_dc and model benches: one pump with its own replica loop, UP and DN currents by DC at each
* code and VCTRL. With both switches off the loop sets PG and VD; switches then hold both at those
* values (as the 10 pF on VD does over a short pulse) while UP, then DN, conducts alone.
* one instance only: under mismatch, copies of the cell would each draw their own devices.
xcp vdd 0 up upb dn dnb ib icp0 icp1 icp2 icp3 icp4 icp5 vctrl cp
vdd vdd 0 {vdd}
ib vdd ib 15u
vc vctrl 0 0.9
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
@POINTS@
.endc
