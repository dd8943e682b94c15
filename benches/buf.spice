* Output-buffer bench: 1 GHz clock shaped by a kit inverter into IN, 200 fF on OUT.
* EN is high for @NON@ cycles, then low for the rest: OUT must stay low and quiet.
* Placeholders @...@ are filled by benches/buf.py.
.options method=trap reltol=1e-4 trtol=1
.param tper=1n
VDD vdd 0 {vdd}
VSS vss 0 0
* the ring's CK tap: an ideal 1 GHz square shaped by an inverter (2/1 um)
VSRC src 0 pulse({vdd} 0 0.2n 50p 50p 0.45n {tper})
XS1P in src vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1N in src vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VEN en 0 pwl(0 {vdd} @TOFF@ {vdd} '@TOFF@+0.1n' 0)
* the buffer on its own supply source, for its power
VDUT vddd 0 {vdd}
XDUT vddd vss in en out buf
* converter's sampling-clock input and its wire
CL out 0 200f
.save v(in) v(out) i(vdut)
.control
tran 5p @TSTOP@ 0 5p
wrdata @DATA@ v(in) v(out) i(vdut)
.endc
