* Divider alone: the mmd on its own supply, clocked from an ideal stage-node clock through a copy of
* the ring's output buffer (ring_buf in cells/ring.spice). Placeholders @...@ are filled by
* benches/divider.py.
.options method=trap
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}
* ideal stage-node clock: edges of a quarter period, as a ring stage node swings
VCK nck 0 pulse(0 {vdd} 1n @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
* copy of ring_buf: first inverter 1/2 um at L_min, second 2/4 um
XP1 m nck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 m nck 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 fbck m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 fbck m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the buffer's wire loads (internal net, FBCK port)
CWM m 0 3f
CWFB fbck 0 3f
XMMD vddm 0 fbck p0 p1 p2 p3 divout mmd
* DIVOUT load: the DTC's input (10 fF) and the logic's flip-flop and wire (3 fF)
CDIV divout 0 13f
@PSEQ@
.save v(done) v(fbck) v(divout) v(p0) v(p1) v(p2) v(p3) i(vddm)
.control
stop when v(done) > @HALF@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(fbck) v(divout) v(p0) v(p1) v(p2) v(p3) i(vddm)
.endc
