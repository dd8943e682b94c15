* pump bench, loop filter preset: C1 and C2 from 0 V to VREF (PRE at 10 ns), then to VREFH (PREH
* at 5 us), each reference behind 4 kOhm, the bias cell's Thevenin resistance
vdd vdd 0 {vdd}
vr0 vr0 0 0.9
rr vr0 vref 4k
vh0 vh0 0 1.1
rh vh0 vrefh 4k
vpre pre 0 pwl(0 0 10n 0 10.1n {vdd})
vpreh preh 0 pwl(0 0 5u 0 5.0001u {vdd})
xlf vdd 0 vctrl vref vrefh pre preh lf
.ic v(vctrl)=0 v(xlf.nc1)=0
.options method=trap
.control
tran 2n @TSTOP@ 0 10n uic
wrdata @OUT@ v(xlf.nc1) v(vctrl)
.endc
