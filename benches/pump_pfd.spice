* pump bench, PFD driving the pump (code 23) at VCTRL = 0.9 V: one FB edge a reference cycle at a
* listed phase; net charge a cycle, EARLY and LOCKWIN after each comparison
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.03n {vdd})
vref ref 0 pwl(@REF@)
vfb  fb  0 pwl(@FB@)
ib vdd ib 15u
vc vctrl 0 0.9
@CODE@
xpfd vdd 0 en ref fb up upb dn dnb early lockwin pfd
xcp vdd 0 up upb dn dnb ib icp0 icp1 icp2 icp3 icp4 icp5 vctrl cp
.options method=trap
.control
tran @STEP@ @TSTOP@ 0 @STEP@
wrdata @OUT@ i(vc) v(up) v(upb) v(dn) v(dnb) v(early) v(lockwin) v(xpfd.wor)
.endc
