* pump bench, the pump's zero at one code and one VCTRL: REF as the loop's source gives it (50 ps
* ramps), FB through a copy of the DTC's last two inverters (inv2 and inv3 of the dtc cell), so
* that the PFD sees the loop's edges; one FB edge a reference cycle at a listed phase
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.03n {vdd})
vref ref 0 pwl(@REF@)
vy1 y1 0 pwl(@Y1@)
xp2 y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 y2 y1 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=2.18 ps=2.18
xp3 fb y2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 fb y2 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
cy2 y2 0 3f   $ the dtc cell's wire loads
cfb fb 0 3f
ib vdd ib 15u
vc vctrl 0 @VC@
xpfd vdd 0 en ref fb up upb dn dnb early lockwin pfd
* the code bits tied to the rails, so the deck needs no sources on gates alone
xcp vdd 0 up upb dn dnb ib @BITS@ vctrl cp
.options method=trap
.control
* 8 and 10 ps ceilings stopped these decks with "timestep too small" at FB edges (tt, 2026-12-21);
* pump.py runs a deck that stops so again at 6 ps
tran 7p @TSTOP@ 0 7p
wrdata @OUT@ i(vc) v(ref) v(fb) v(xcp.vd)
.endc
