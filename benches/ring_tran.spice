* ring bench deck: the bias cell and the ring; filled in by benches/ring.py
.options method=trap
VDD VDD 0 @VDD@
XBIAS @BIAS@ bias
VIBCP IBCP 0 0
VCTRL VC 0 pwl(@VC@)
VB0 B0 0 pwl(@B0@)
VB1 B1 0 pwl(@B1@)
VB2 B2 0 pwl(@B2@)
VB3 B3 0 pwl(@B3@)
VB4 B4 0 pwl(@B4@)
VB5 B5 0 pwl(@B5@)
* sources that drive only gates get 10 kOhm to each rail (to ground alone for VCTRL): a branch current of
* pure gate charge stopped runs with "time step too small" at breakpoints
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
@ICOMP@
XRING VDD 0 VC VREF IBR ICOMP B0 B1 B2 B3 B4 B5 CK FBCK ring
* loads: CK into buf (about 15 fF), FBCK into the divider's TSPC stage (about 10 fF)
CCK CK 0 15f
CFB FBCK 0 10f
.ic v(xring.n1)=0 v(xring.n2)=@VDD@ v(xring.n3)=0
.tran 20p @TSTOP@ 0 @TMAX@
@MEAS@
