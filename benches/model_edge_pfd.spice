* model bench: the PFD into the pump at the loop's code, REF then FB rising; a run for the edge
* nodes' slopes, or one node held at mid-swing with its driver's inputs at their levels after the
* edge, for .noise
xpfd vdd 0 en ref fb up upb dn dnb early lockwin pfd
xcp vdd 0 up upb dn dnb ib @BITS@ vctrl cp
vdd vdd 0 {vdd}
ib vdd ib 15u
vc vctrl 0 0.9
@SOURCES@
.options method=trap
.control
@CONTROL@
.endc
