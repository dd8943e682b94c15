* pump bench, charge pump by DC at every code: copy A, both switches off, lets the replica loop set
* its gate PG and dummy node VD; copies B (UP and DN on) and C (DN alone) run with PG and VD held
* at A's values, as in a short pulse. B draws Idn - Iup from VCTRL, C draws Idn.
vdd vdd 0 {vdd}
vc vctrl 0 0.9
vh hi 0 {vdd}
@CODE@
ia vdd iba 15u
xa vdd 0 0 hi 0 hi iba icp0 icp1 icp2 icp3 icp4 icp5 vctrl cp
ib vdd ibb 15u
vsb vctrl cb 0
xb vdd 0 hi 0 hi 0 ibb icp0 icp1 icp2 icp3 icp4 icp5 cb cp
epb xb.pg 0 xa.pg 0 1
evb xb.vd 0 xa.vd 0 1
ic vdd ibc 15u
vsc vctrl cc 0
xc vdd 0 0 hi hi 0 ibc icp0 icp1 icp2 icp3 icp4 icp5 cc cp
epc xc.pg 0 xa.pg 0 1
evc xc.vd 0 xa.vd 0 1
.options method=trap
.control
set appendwrite
@SWEEPS@
.endc
