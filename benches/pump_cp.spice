* pump bench, charge pump alone: charge per pulse at one VCTRL (ideal, aligned UP/UPB/DN/DNB drivers)
* Events (40 ns apart): UP+DN together 1 ns and 3 ns (mismatch: the difference of the two net charges
* over 2 ns is Iup - Idn, switching charge cancels); UP alone 1 and 3 ns; DN alone 1 and 3 ns.
vdd vdd 0 {vdd}
ib vdd ib 15u
vc vctrl 0 {{VC}}
vup  up  0 pwl({{UP}})
vupb upb 0 pwl({{UPB}})
vdn  dn  0 pwl({{DN}})
vdnb dnb 0 pwl({{DNB}})
xcp vdd 0 up upb dn dnb ib vctrl cp
.options method=trap
.control
tran 10p {{TSTOP}}
wrdata {{OUT}} i(vc)
.endc
