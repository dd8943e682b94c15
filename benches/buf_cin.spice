* output buffer's input capacitance, EN high, IN at 0 and at VDD
.options method=trap
VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 {vdd}
VIN0 in0 0 dc 0 ac 1
XB0 vdd vss in0 en o0 buf
VIN1 in1 0 dc {vdd} ac 1
XB1 vdd vss in1 en o1 buf
CL0 o0 0 200f
CL1 o1 0 200f
.control
ac lin 1 100e6 100e6
let cin_low_ff=abs(imag(i(vin0)))/(2*pi*100e6)*1e15
let cin_high_ff=abs(imag(i(vin1)))/(2*pi*100e6)*1e15
print cin_low_ff
print cin_high_ff
.endc
