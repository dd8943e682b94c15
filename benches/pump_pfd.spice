* pump bench, PFD driving the pump at VCTRL = 0.9 V: one FB edge per reference cycle at a listed
* phase offset; net charge per cycle, EARLY and LOCKWIN after each comparison
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.03n {vdd})
vref ref 0 pwl({{REF}})
vfb  fb  0 pwl({{FB}})
ib vdd ib 15u
vc vctrl 0 0.9
xpfd vdd 0 en ref fb up upb dn dnb early lockwin pfd
xcp vdd 0 up upb dn dnb ib vctrl cp
.options method=trap
.control
tran 5p {{TSTOP}} 0 10p
wrdata {{OUT}} i(vc) v(up) v(upb) v(dn) v(dnb) v(early) v(lockwin) v(xpfd.wor) v(xpfd.uqb) v(xpfd.dqb)
.endc
