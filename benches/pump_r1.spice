* pump bench, loop filter's R1 from the real part of VCTRL's admittance at 10 MHz (C1's reactance,
* 0.34 kOhm, adds 0.04 % to it); PRE = 0
vdd vdd 0 {vdd}
vref vref 0 0.9
vrefh vrefh 0 1.1
vpre pre 0 0
vpreh preh 0 0
vc vctrl 0 dc 0.9 ac 1
xlf vdd 0 vctrl vref vrefh pre preh lf
.options method=trap
.control
ac lin 1 10meg 10meg
let r1_kohm = 1 / real(-i(vc)) / 1k
print r1_kohm
.endc
