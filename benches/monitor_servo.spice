* monitor servo: ideal IB_MON; the ring's side stands in as its ICOMP diode fed an ideal 50 uA
.options method=trap
VDD VDD 0 @VDD@
VLD LD 0 @VDD@
IIB VDD IB 50u
IRG VDD ICOMP 50u
* 0 V meter: the ICOMP diode's current is x 50 uA
VM ICOMP ICD 0
XRD ICD ICD 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VREF REF 0 pwl(@REF@)
VBYP BYP 0 0
* sources that drive only gates get loads (time step too small otherwise)
RLHREF REF LD 10k
RLLREF REF 0 10k
RLHBYP BYP LD 10k
RLLBYP BYP 0 10k
XMON VDD 0 REF IB BYP ICOMP monitor
* the detector's latches start cleared: an operating point that latched SLOW pulled VI down before
* REF's first rise cleared it, a start kick of tens of mV
.ic v(xmon.vi)=@V0@ v(xmon.vh)=@V0@ v(xmon.slow)=0 v(xmon.fast)=0
* 50 ps ceiling: the line's edges take about a nanosecond, the detector's pulses set their own steps
.tran 20p @TSTOP@ 0 50p
.control
run
wrdata @DATA@ i(vm) v(xmon.lo) v(ref)
meas tran pavg avg i(vdd) from=@TAVG@ to=@TSTOP@
.endc
