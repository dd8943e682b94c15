* DTC bench: one transient steps the code D through 0..511, one code per 50 MHz cycle of IN.
* IN is a DIVOUT-like pulse (high @THIGH@ ns) shaped by two kit inverters; D changes @TCHG@ ns after
* IN falls, so each code has settled for > 10 ns before its rising edge, as in the loop.
* Placeholders @...@ are filled by benches/dtc.py.
.options method=trap reltol=@RELTOL@ trtol=1
.param tper=20n thigh=@THIGH@n tchg=@TCHG@n
VDD vdd 0 {vdd}
VSS vss 0 0
* DIVOUT-like source: ideal pulse into two inverters (1/2 um and 1/2 um, a logic cell's output)
VSRC src 0 pulse(0 {vdd} 0.5n 80p 80p {thigh} {tper})
XS1P srcb src vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1N srcb src vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P in srcb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N in srcb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* code bits: bit i is a square wave of period 2^(i+1) cycles; edge n of IN carries code n-2
@DSOURCES@
* the DTC on its own supply source, for its power
VDUT vddd 0 {vdd}
XDUT vddd vss in d0 d1 d2 d3 d4 d5 d6 d7 d8 out dtc
* PFD FB input
CL out 0 5f
.save v(in) v(out) @SAVEEXTRA@
.control
tran @TSTEP@ @TSTOP@ @TMAXFIELD@
wrdata @DATA@ v(in) v(out) i(vdut)
@EXTRA@
.endc
