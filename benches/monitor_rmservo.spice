* monitor and bias alone: the servo's settled level at one supply and REF duty
.options method=trap
VDD VDD 0 @VDD@
XBIAS VDD 0 VDD 0 IBCP IBR IBM VREF VREFH VWHI VWLO bias
VIBCP IBCP 0 0
* bias and monitor first, as in the ring runs: a mismatch sample draws its devices in instance order
XMON VDD 0 REF IBM BYP ICOMP monitor
* the ring's ICOMP diode on IB_RING stands in for the ring (the monitor's level does not depend on it)
XRD ICOMP ICOMP 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
RIB IBR ICOMP 1
VREFCK REF 0 pulse(0 @VDD@ 1n 50p 50p @THIGH@ 20n)
VBYP BYP 0 0
* sources that drive only gates get loads (time step too small otherwise)
VLD LD 0 @VDD@
RLHREF REF LD 10k
RLLREF REF 0 10k
RLHBYP BYP LD 10k
RLLBYP BYP 0 10k
* the detector's latches start cleared: an operating point that latched SLOW pulled VI down before
* REF's first rise cleared it, a start kick of tens of mV
.ic v(xmon.vi)=@VI@ v(xmon.vh)=@VH@ v(xmon.slow)=0 v(xmon.fast)=0
* 100 ps ceiling: the line's edges take about a nanosecond and the detector's pulses set their own steps
.tran 50p @TSTOP@ 0 100p
* VH at the same phase of its last three cycles, the sample switch open
.meas tran vh_1 find v(xmon.vh) at=@T1@
.meas tran vh_2 find v(xmon.vh) at=@T2@
.meas tran vh_3 find v(xmon.vh) at=@T3@
.meas tran vi_3 find v(xmon.vi) at=@T3@
