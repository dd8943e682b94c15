* loop bench: the divider's delay from FBCK's rise to DIVOUT's rise, clocked at the target frequency
* with P held at the integer ratio. benches/loop.py fills @...@.
.options method=trap
Vsup vdd 0 {vdd}
* fbck with the ring buffer's edges (about 40 ps)
Vck fbck 0 PULSE(0 {vdd} 1n 40p 40p @WIDTH@ @PERIOD@)
@PBITS@
Rlp0 p0 0 10k
Rlp1 p1 0 10k
Rlp2 p2 0 10k
Rlp3 p3 0 10k
xmmd vdd 0 fbck p0 p1 p2 p3 divout mmd
* the dtc's input and the logic's flip-flop
Cdiv divout 0 13f
.control
tran 10p @STOP@ 0 10p
set wr_singlescale
wrdata @DATA@ v(fbck) v(divout)
.endc
