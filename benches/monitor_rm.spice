* ring, monitor and bias on one supply; REF, BYP, VCTRL and the band bits from sources
.options method=trap
VDD VDD 0 @VDD@
XBIAS VDD 0 VDD 0 IBCP IBR IBM VREF VREFH VWHI VWLO bias
VIBCP IBCP 0 0
VREFCK REF 0 pulse(0 @VDD@ 1n 50p 50p @THIGH@ 20n)
VBYP BYP 0 @BYP@
VCTRL VC 0 pwl(@VC@)
VB0 B0 0 pwl(@B0@)
VB1 B1 0 pwl(@B1@)
VB2 B2 0 pwl(@B2@)
VB3 B3 0 pwl(@B3@)
VB4 B4 0 pwl(@B4@)
VB5 B5 0 pwl(@B5@)
* sources that drive only gates get loads to a separate rail LD (time step too small otherwise)
VLD LD 0 @VDD@
RLHB0 B0 LD 10k
RLLB0 B0 0 10k
RLHB1 B1 LD 10k
RLLB1 B1 0 10k
RLHB2 B2 LD 10k
RLLB2 B2 0 10k
RLHB3 B3 LD 10k
RLLB3 B3 0 10k
RLHB4 B4 LD 10k
RLLB4 B4 0 10k
RLHB5 B5 LD 10k
RLLB5 B5 0 10k
RLLVC VC 0 10k
RLHREF REF LD 10k
RLLREF REF 0 10k
RLHBYP BYP LD 10k
RLLBYP BYP 0 10k
* the monitor before the ring: the servo runs hold bias and monitor alone, and a mismatch sample draws
* its devices in instance order
XMON VDD 0 REF IBM BYP ICOMP monitor
XRING VDD 0 VC VREF IBR ICOMP B0 B1 B2 B3 B4 B5 CK FBCK ring
* CK into buf, FBCK into the divider's first stage
CCK CK 0 15f
CFB FBCK 0 10f
* the ring starts off its symmetric point; the servo's held nodes at a settled level
.ic v(xring.n1)=0 v(xring.n2)=@VDD@ v(xring.n3)=0
* the detector's latches start cleared: an operating point that latched SLOW pulled VI down before
* REF's first rise cleared it, a start kick of tens of mV
.ic v(xmon.vi)=@VH@ v(xmon.vh)=@VH@ v(xmon.slow)=0 v(xmon.fast)=0
.control
tran 20p @TSTOP@ 0 20p
wrdata @DATA@ v(ck)
meas tran vh_end find v(xmon.vh) at=@READ@
.endc
