* vwin: VCTRL window comparator: VHI = 1 above ~1.25 V, VLO = 1 below ~0.55 V; EN = 0: both 0, no current
*
* 17 transistors, 3 poly resistors, 8 wire-load capacitors.
*
* A poly ladder (xhigh_po, 2 kOhm/sq) from VDD through an EN switch to VSS makes the two thresholds
* as fractions of VDD: 1.25/1.8 = 0.694 and 0.55/1.8 = 0.306 (ratiometric: +-4.5 % of VDD is
* +-56 mV at the top, +-25 mV at the bottom, inside the +-50..60 mV the band stepping tolerates; the
* pump's own headroom at the top also scales with VDD). ~20 uA in the ladder.
* VHI: NMOS-input five-transistor comparator (common mode 1.25 V suits an NMOS pair), tail gate = EN.
* VLO: PMOS-input one (common mode 0.55 V suits a PMOS pair), tail gate = the ladder's bottom node,
* which sits near 0 V with EN = 1 and floats to VDD (tail off) with EN = 0.
* With EN = 0 each comparator's output node is pulled to VDD by a PMOS gated by EN, so both outputs
* are 0. The comparators are slow (~10 ns) and unclocked; the logic filters VHI/VLO over 64 cycles.
.subckt vwin VDD VSS EN VCTRL VHI VLO
* --- threshold ladder ---
XRa  VDD  thi VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.32    $ top segment (calibrated so thi = 0.694 VDD at tt)
XRb  thi  tlo VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.5     $ middle segment
XRc  tlo  nbot VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.2    $ bottom segment (tlo = 0.306 VDD)
XMen nbot EN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ ladder switch; ~1 kOhm, 20 mV at 20 uA (taken into the ratio)
* --- VHI comparator (NMOS pair) ---
XMh1 hd  thi   hs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ diode side: reference input; gm/ID ~15 at 3 uA
XMh2 ho  VCTRL hs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ VCTRL above thi pulls ho low
XMh3 hd  hd  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ mirror load
XMh4 ho  hd  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $
XMh5 hs  EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ tail, gate on EN: ~6 uA with EN = 1, off with EN = 0
XMh6 ho  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ EN = 0 holds ho high -> VHI = 0
XMh7 VHI ho  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter
XMh8 VHI ho  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $
* --- VLO comparator (PMOS pair) ---
XMl1 ld  VCTRL ls VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ diode side: VCTRL below tlo -> more current -> lo pulled low
XMl2 lo  tlo   ls VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ reference input
XMl3 ld  ld  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ mirror load
XMl4 lo  ld  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $
XMl5 ls  nbot VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ tail ~3 uA; off when the ladder floats up (EN = 0)
XMl6 lo  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ EN = 0 holds lo high -> VLO = 0
XMl7 VLO lo  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter
XMl8 VLO lo  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $
* --- wire load until drawn: 2 fF a net plus 1 fF a fan-out ---
Cw1 thi VSS 3f  $ wire load until drawn
Cw2 tlo VSS 3f  $ wire load until drawn
Cw3 nbot VSS 3f $ wire load until drawn
Cw4 hs  VSS 4f  $ wire load until drawn
Cw5 ho  VSS 4f  $ wire load until drawn
Cw6 ls  VSS 4f  $ wire load until drawn
Cw7 lo  VSS 4f  $ wire load until drawn
Cw8 hd  VSS 4f  $ wire load until drawn
.ends vwin
