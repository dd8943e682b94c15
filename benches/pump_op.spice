* pump bench, operating point of the PFD with the pump from ngspice's own start (no .nodeset, no
* .ic), REF and FB low; one analysis a deck, since ngspice's stepping notes reach the log unordered
vdd vdd 0 {vdd}
ven en 0 @EN@
vref ref 0 0
vfb fb 0 0
ib vdd ib 15u
vc vctrl 0 0.9
@CODE@
xpfd vdd 0 en ref fb up upb dn dnb early lockwin pfd
xcp vdd 0 up upb dn dnb ib icp0 icp1 icp2 icp3 icp4 icp5 vctrl cp
.options method=trap
.control
op
print v(xpfd.rst) v(xpfd.wrc) v(xpfd.w) v(lockwin) v(early) v(up) v(dn)
.endc
