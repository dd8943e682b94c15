* loop bench: the filter's admittance at VCTRL (PRE off) at three frequencies, for R1, C1, C2.
.options method=trap
Vdd vdd 0 {vdd}
vref vref 0 0.9
vrefh vrefh 0 1.1
vpre pre 0 0
vpreh preh 0 0
vc vctrl 0 dc @VCTRL@ ac 1
xlf vdd 0 vctrl vref vrefh pre preh lf
.control
@AC@
.endc
