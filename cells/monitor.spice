* monitor: supply-noise compensation servo (kanto-clock)

.subckt monitor VDD VSS REF IB BYP ICOMP
* IB_MON input and its copies
* input diode 8/1: 50 uA at gm/ID 11, Vgs 0.8 V
XMB    IB   IB   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBC   PB   IB   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-Vt PMOS diode 16/1: at L = 0.5 um the copy into LX (Vsd near 1.2 V against the diode's 0.7 V)
* ran high enough to set the line's fraction well above the ring's
XMPB   PB   PB   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
* 50 uA into the line's base diode
XMPL   LX   PB   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
* 37.5 uA limits: the sinks never take more than 0.75 IB, so x >= 0.25 and the line's edge comes
* before REF's next rise, which the per-cycle reset of the detector needs
XMPD   D    PB   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12  l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPE   E    PB   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12  l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58
* servoed fraction x: matched sinks at LX and ICOMP
* line base diode, as the ring's ICOMP diode: carries x IB
XMLX   LX   LX   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks: same device, gate E, and drains at equal Vgs since both diodes carry x 50 uA
XSKL   LX   E    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XSKR   ICOMP E   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
* V-I and clamp: I(E diode) = min(I_VI, 37.5 uA)
* degenerated low-Vt follower: I_VI = (VH - Vgs)/12 kOhm, 0 at VH = 0; 37.5 uA at VH near 1.1 V, which
* leaves the pump's PMOS its headroom (at 20 kOhm VH reached the pump's PMOS at tt and the servo stalled)
* 20/0.5: gm R >= 3 from 5 uA up keeps dI/dVH within 25 % of 1/R (the low-x end sets the least gain)
XVI    D    VH   SV  VSS sky130_fd_pr__nfet_01v8_lvt w=20  l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 12 kOhm high poly (0.35 x 12.2 um)
XRVI   SV   VSS  VSS sky130_fd_pr__res_high_po_0p35 l=12.2
* the rest of 37.5 uA, max(37.5 uA - I_VI, 0), copied and taken from a second 37.5 uA
XMCD   D    D    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy 5 % wide: at VH = 0 it takes all of E's 37.5 uA despite mismatch, so x = 1 exactly
XMCC   E    D    VSS VSS sky130_fd_pr__nfet_01v8     w=8.4 l=1   ad=2.436 as=2.436 pd=17.38 ps=17.38
* sink gate diode
XMED   E    E    VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
* bypass: sinks off, servo reset to x = 1
XBYE   E    BYP  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBYI   VI   BYP  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBYH   VH   BYP  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* REF buffer; the line launched by RB's rise
XIR1 VDD VSS REF RBN monitor_inv
XIR2 VDD VSS RBN RB  monitor_inv
* the line: ten ring-stage replicas starved from x IB
XLN  VDD VSS LX RB LO monitor_line
* time comparison: tri-state PFD of REF's fall (RF) and the line's rise (LR)
XIF  VDD VSS RB  RF  monitor_inv
XIL1 VDD VSS LO  LOB monitor_inv
XIL2 VDD VSS LOB LR  monitor_inv
XPGR VDD VSS RF  SRB monitor_edge
XPGL VDD VSS LR  SLB monitor_edge
* both cleared at REF's rise (CSB), so the line's edge pairs with the REF edge that launched it; a free
* tri-state detector started once in its slow state read a fast line as a period late and held x = 1
XPGC VDD VSS RB  CSB monitor_edge
* NAND latches: SLOW set by REF's fall, FAST by the line's rise
XNR1 VDD VSS SRB SLOWB SLOW monitor_nand
XNR2 VDD VSS RSTD CSB SLOW SLOWB monitor_nand3
XNL1 VDD VSS SLB FASTB FAST monitor_nand
XNL2 VDD VSS RSTD CSB FAST FASTB monitor_nand3
* reset when both are set, after two inverters: the later set pulse ends inside the reset
XNRS VDD VSS SLOW FAST RST monitor_nand
XIRS1 VDD VSS RST RSTN monitor_inv
XIRS2 VDD VSS RSTN RSTD monitor_inv
* pump: x 18 uA each way, so the per-cycle gain follows the line's slope, not 1/x
XPN    QN   LX   VSS VSS sky130_fd_pr__nfet_01v8     w=2.88 l=1  ad=0.8352 as=0.8352 pd=6.34 ps=6.34
XPN2   PX   LX   VSS VSS sky130_fd_pr__nfet_01v8     w=2.88 l=1  ad=0.8352 as=0.8352 pd=6.34 ps=6.34
XPPD   PX   PX   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.76 l=1  ad=1.67 as=1.67 pd=12.1 ps=12.1
XPPU   QP   PX   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.76 l=1  ad=1.67 as=1.67 pd=12.1 ps=12.1
* line fast: VH up (less x); line slow: VH down
XSWP   VI   FASTB QP VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN   VI   SLOW  QN VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* integrator 250 fF (11.2 x 11.2 um)
XCI    VI   VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* sample VI onto VH while REF is low and the line is high: both edges have passed, so x moves
*      well before the next launch (sampled at REF's rise, the launched edge saw half the step and the
*      loop rang at ff_cold)
XNSW VDD VSS RBN LO SWB monitor_nand
XISW VDD VSS SWB SW monitor_inv
XTGN   VI   SW   VH  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP   VI   SWB  VH  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* servo capacitor 50 fF (5 x 5 um); the charge pools with CI at each sample, so the step is Q/300 fF.
* held nodes: VI VH SLOW FAST
* A whole-loop deck starts VI and VH by .ic at the settled level of its corner (equal once settled),
* and the detector's latches SLOW and FAST at 0: an operating point may latch SLOW and kick VI.
XCH    VH   VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* wire loads until drawn: 2 fF a net plus 1 fF a fan-out
CWPB  PB   VSS 6f
CWLX  LX   VSS 7f
CWD   D    VSS 4f
CWE   E    VSS 6f
CWSV  SV   VSS 2f
CWRB  RB   VSS 5f
CWRBN RBN  VSS 3f
CWRF  RF   VSS 3f
CWLO  LO   VSS 3f
CWLOB LOB  VSS 4f
CWLR  LR   VSS 3f
CWSRB SRB  VSS 3f
CWSLB SLB  VSS 3f
CWSL  SLOW VSS 5f
CWSLN SLOWB VSS 3f
CWFA  FAST VSS 4f
CWFAN FASTB VSS 4f
CWRS  RST  VSS 3f
CWRN  RSTN VSS 3f
CWRD  RSTD VSS 4f
CWCS  CSB  VSS 4f
CWQN  QN   VSS 2f
CWQP  QP   VSS 2f
CWPX  PX   VSS 4f
CWVI  VI   VSS 4f
CWVH  VH   VSS 3f
CWSW  SW   VSS 3f
CWSWB SWB  VSS 3f
.ends monitor

.subckt monitor_line VDD VSS LX IN OUT
* bias from the base diode's gate LX, as the ring's chain
XLC    P    LX   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XLPD   P    P    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLPS   S    P    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* S and T diodes 2/0.3 and 6/0.35 (the ring's 0.7/0.3, 2.1/0.35): the third-width stages run at about
* 0.2 of the ring stage's current density at equal x and mid VCTRL. A line at the ring's density is
* hardly starved at x = 0.3-0.95 (starvers 5x the inverter), so x cannot move it across the corners'
* spread; at 0.2 it spans ss_hot at x = 0.95 to ff_cold at x = 0.3, enough for kT of 9 to 11 ns
XLNS   S    S    VSS VSS sky130_fd_pr__nfet_01v8     w=2   l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNT   T    S    VSS VSS sky130_fd_pr__nfet_01v8     w=2   l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPT   T    T    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1  VDD VSS S T IN  L1  monitor_stage
XL2  VDD VSS S T L1  L2  monitor_stage
XL3  VDD VSS S T L2  L3  monitor_stage
XL4  VDD VSS S T L3  L4  monitor_stage
XL5  VDD VSS S T L4  L5  monitor_stage
XL6  VDD VSS S T L5  L6  monitor_stage
XL7  VDD VSS S T L6  L7  monitor_stage
XL8  VDD VSS S T L7  L8  monitor_stage
XL9  VDD VSS S T L8  L9  monitor_stage
XL10 VDD VSS S T L9  OUT  monitor_stage
* wire loads until drawn
CWP   P    VSS 4f
CWS   S    VSS 14f
CWT   T    VSS 14f
.ends monitor_line

* ring stage replica at a third of its widths (ring_stage's XPS/XP/XN/XNS)
.subckt monitor_stage VDD VSS S T IN OUT
XPS  A   T   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XP   OUT IN  A   VDD sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN   OUT IN  B   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS  B   S   VSS VSS sky130_fd_pr__nfet_01v8     w=10 l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58
* load 8.2 x 8.2 um MIM, about 140 fF: ten stages put kT at x = 0.3-0.95 at every corner and duty
XCL  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
* wire load: 30 % of the node's device capacitance, as the ring's
CW   OUT VSS 8f
CWA  A   VSS 3f
CWB  B   VSS 3f
.ends monitor_stage

* rising-edge pulse, active low, about three inverter delays wide
.subckt monitor_edge VDD VSS IN PB
XI1 VDD VSS IN N1 monitor_inv
XI2 VDD VSS N1 N2 monitor_inv
XI3 VDD VSS N2 N3 monitor_inv
XNA VDD VSS IN N3 PB monitor_nand
CW1 N1 VSS 3f
CW2 N2 VSS 3f
CW3 N3 VSS 3f
.ends monitor_edge

.subckt monitor_inv VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends monitor_inv

.subckt monitor_nand3 VDD VSS A B C OUT
XPA OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA OUT A X   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB X   B Y   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC Y   C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends monitor_nand3

.subckt monitor_nand VDD VSS A B OUT
XPA OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA OUT A X   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB X   B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends monitor_nand
