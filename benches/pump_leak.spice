* pump bench, leakage: the pump with both switches off and the loop filter with PRE = 0 (VREF at
* 0.9 V, VREFH at 1.1 V), at the corner's temperature, VCTRL swept over the pump's range
vdd vdd 0 {vdd}
ib vdd ib 15u
vc vctrl 0 0.9
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
@CODE@
xcp vdd 0 up upb dn dnb ib icp0 icp1 icp2 icp3 icp4 icp5 vctrl cp
vref vref 0 0.9
vrefh vrefh 0 1.1
vpre pre 0 0
vpreh preh 0 0
vsense vctrl lfc 0
xlf vdd 0 lfc vref vrefh pre preh lf
.options method=trap
.control
set appendwrite
@SWEEPS@
.endc
