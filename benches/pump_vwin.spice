* pump bench, window comparator against ideal references: trip points (slow VCTRL sweep), supply
* current, and the EN = 0 state
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc vctrl 0 0.9
vwh vwhi 0 1.25
vwl vwlo 0 0.55
xw vdd 0 en vctrl vwhi vwlo vhi vlo vwin
.options method=trap
.control
op
let iq = -i(vdd)
print iq
dc vc 0.3 1.6 0.001
meas dc thr_hi when v(vhi)=@HALF@ rise=1
meas dc thr_lo when v(vlo)=@HALF@ fall=1
alter ven dc = 0
op
let vhi_off = v(vhi)
let vlo_off = v(vlo)
let iq_off = -i(vdd)
print vhi_off vlo_off iq_off
.endc
