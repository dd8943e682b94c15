* model bench: VREF and VREFH from the bias cell, and the loop filter's R1, C1 and C2 from VCTRL's
* admittance with PRE low: Y = sC2 + sC1/(1 + sR1C1). Near 1 kHz Im(Y)/w is C1 + C2, at 1 GHz it
* is C2 and the switches' junctions; 1/Re(Y) at 10 MHz is R1 (C1's reactance adds 0.04 %).
xbias vdd 0 en 0 ibcp ibring ibmon vref vrefh vwhi vwlo bias
xlf vdd 0 vctrl vref vrefh 0 0 lf
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcp ibcp 0 0.6
vring ibring 0 0.7
vmon ibmon 0 0.7
vc vctrl 0 dc 0.9 ac 1
.options method=trap
.control
op
let vref_v = v(vref)
let vrefh_v = v(vrefh)
print vref_v vrefh_v
ac lin 1 1k 1k
let c_low = imag(-i(vc)) / (2 * pi * 1k)
print c_low
ac lin 1 10meg 10meg
let r1_ohm = 1 / real(-i(vc))
print r1_ohm
ac lin 1 1g 1g
let c_high = imag(-i(vc)) / (2 * pi * 1g)
print c_high
.endc
