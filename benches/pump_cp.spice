* pump bench, charge pump alone at one code and one VCTRL: ideal, aligned drivers. Events 40 ns
* apart: UP and DN together for 1 and 3 ns (the difference of their net charges over 2 ns is
* Iup - Idn; switching charge cancels), UP alone 1 and 3 ns, DN alone 1 and 3 ns.
vdd vdd 0 {vdd}
ib vdd ib 15u
vc vctrl 0 @VC@
vup  up  0 pwl(@UP@)
vupb upb 0 pwl(@UPB@)
vdn  dn  0 pwl(@DN@)
vdnb dnb 0 pwl(@DNB@)
@CODE@
xcp vdd 0 up upb dn dnb ib icp0 icp1 icp2 icp3 icp4 icp5 vctrl cp
.options method=trap
.control
tran 10p @TSTOP@
wrdata @OUT@ i(vc)
.endc
