* output buffer at 1 GHz into 200 fF; @...@ filled by benches/buf.py
.options method=trap reltol=1e-4 trtol=1
.param tper=1n
VDD vdd 0 {vdd}
VSS vss 0 0
* the ring's CK tap: an ideal 1 GHz square shaped by a kit inverter
VSRC src 0 pulse({vdd} 0 0.2n 50p 50p 0.45n {tper})
XS1P in src vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1N in src vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en falls one period before the source's last edge would
VEN en 0 pwl(0 {vdd} @TOFF@ {vdd} '@TOFF@+0.1n' 0)
* own supply source, for the buffer's power
VDUT vddd 0 {vdd}
XDUT vddd vss in en out buf
* the converter's sampling-clock input and its wire
CL out 0 200f
.save v(in) v(out) i(vdut)
.control
tran 5p @TSTOP@ 0 5p
wrdata @DATA@ v(in) v(out) i(vdut)
.endc
