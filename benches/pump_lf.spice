* pump bench, loop filter: R1 by a DC current, precharge of C1 and C2 from 0 V to VREF through
* PRE's gates and a {{RSRC}} source resistance
vdd vdd 0 {vdd}
vref0 vr0 0 0.9
rsrc vr0 vref {{RSRC}}
vpre pre 0 pwl(0 0 10n 0 10.1n {vdd})
xlf vdd 0 vctrl vref pre lf
.ic v(vctrl)=0 v(xlf.nc1)=0
.options method=trap
.control
tran 2n {{TSTOP}} uic
meas tran t_settle when v(xlf.nc1)=0.89 rise=1
wrdata {{OUT}} v(xlf.nc1) v(vctrl)
print t_settle
.endc
