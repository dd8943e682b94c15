* pump bench, leakage: pump with both switches off, and the loop filter's gates off (PRE = 0, VREF at
* 0.9 V), at the corner's temperature; VCTRL swept over the pump's range (DC)
vdd vdd 0 {vdd}
ib vdd ib 15u
vc vctrl 0 0.9
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd 0 up upb dn dnb ib vctrl cp
vref vref 0 0.9
vpre pre 0 0
vsense vctrl lfc 0
xlf vdd 0 lfc vref pre lf
.options method=trap
.control
dc vc 0.5 1.3 0.1
let ipump = i(vc) + i(vsense)
let ilf = i(vsense)
wrdata {{OUT}} ipump ilf
.endc
