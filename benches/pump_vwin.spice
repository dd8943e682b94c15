* pump bench, window comparator: thresholds (slow VCTRL sweep), supply current, EN = 0 state
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc vctrl 0 0.9
xw vdd 0 en vctrl vhi vlo vwin
.options method=trap
.control
op
let iq = -i(vdd)
print iq
dc vc 0.3 1.6 0.001
meas dc thr_hi when v(vhi)={{HALF}} rise=1
meas dc thr_lo when v(vlo)={{HALF}} fall=1
alter ven dc = 0
op
let vhi_off = v(vhi)
let vlo_off = v(vlo)
let iq_off = -i(vdd)
print vhi_off vlo_off iq_off
.endc
