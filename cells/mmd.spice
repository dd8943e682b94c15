* mmd: multi-modulus divider, ratio 16 + P (P3..P0 binary; P = 0..5 in use), SKY130, 1.8 V.
*
* A Vaucher chain of four 2/3 cells, cell 0 (CKIN) to cell 3. Cell k has two flip-flops Q1, Q2 on
* its clock C_k (C_0 = CKIN, C_k = Q1 of cell k-1) and four states:
*   A_mod (Q1 Q2 = 1 1)  first input period of a cycle in which the cell may swallow; mod out high
*   A     (1 0)          first input period of an ordinary cycle
*   B     (0 0)          last input period of every cycle: samples mod in (mi)
*   C     (0 1)          the swallowed (third) input period
*   Q1+ = NOR(Q1, Q2)                      Q2+ = Q1.Q2.p + NOR(Q1,Q2).mi         mo = Q1.Q2
* so fo = Q1 is high one input period and low one (or two when swallowing): 2 or 3 per cycle.
* mo (state A_mod) lasts one period of C_k = one output cycle of cell k-1, which samples it at the
* end of that cycle and swallows (if its p is 1) in the cycle after: every mod line is retimed in
* its own cell, so no path is longer than one clock-to-Q plus one gate, and mo is glitch-free (no
* state change moves Q1 and Q2 in opposite directions). Cell 3 has mi = 1. Every 2-bit code is a
* state of the cycle, so the chain starts by itself from any power-up state.
* Ratio = 16 + 8.P3 + 4.P2 + 2.P1 + P0 input periods between rises of DIVOUT.
*
* Output tap. DIVOUT = NOT Q1 of cell 3: it rises when cell 3 leaves A_mod and stays high for
* 8 + P input periods (every swallow falls in this phase), then low 8 periods. High >= 8 periods
* = 5.7 ns at 1.4 GHz (>= 4 ns, the DTC's longest delay + 1 ns). Its rising edge always comes from
* the same transitions (cells 0-2 B -> A, cell 3 A_mod -> B or C), so its delay after CKIN's rising
* edge (four clock-to-Q and an inverter) does not depend on P.
*
* When P is taken (once per output cycle, inside DIVOUT's high phase): each bit is sampled when
* its cell leaves A_mod, i.e. when the master latch of Q2 closes on that cell's rising clock:
*   P3 at the CKIN edge that raises DIVOUT (the same edge, one clock-to-Q before DIVOUT rises),
*   P2 4 CKIN periods later, P1 6 periods later, P0 7 periods later.
* So P must be settled 0.5 ns before DIVOUT rises and held until 7 CKIN periods + 1 ns after it;
* DIVOUT falls 8 + P periods after it rises, so P may change on DIVOUT's falling edge.
* Contract: a P that changes on the falling edge of DIVOUT that ends the high phase of output
* cycle k (cycle k = from DIVOUT's rise k to its rise k+1) sets the length of cycle k+1, from rise
* k+1 to rise k+2, to 16 + P. The cycle in progress when P changes keeps the old ratio.
*
* Cell 0 is TSPC (clocked by CKIN up to 1.4 GHz at ss_hot); cells 1-3 are static CMOS
* (transmission-gate master-slave flip-flops with weak keepers), which hold at any clock rate.
* Leakage (Shruthi A, "Designing Nano Scale CMOS Adaptive PLL to Deal, Process Variability and
* Leakage Current...", section 2.1: leakage discharges or charges the floating nodes A, B and Qbar
* of a TSPC prescaler): in cell 0 each floating node floats for at most half a CKIN period
* (0.83 ns at 0.6 GHz); every leakage path into a floating node runs through an off clock device
* in series with a data device (stacked), and the output node of Q1 (Qbar), which drives static
* logic and the next cell's clock, is held by a weak keeper. Measured at ss_hot (105 C) with CKIN
* stopped (private deck): stopped high, the first node to move (a discharged stage-2 node, floating
* low) drifts by VDD/4 after 1.8 us and Q1's output node after 5.8 us; stopped low, no node moves
* in 20 us. The longest time a node floats in use is 1.1 ns (half a period at 0.45 GHz): > 1600x.
*
* Sizes: kit inverter delay table (Wn 0.42 / L 0.15, fan-out 4): tt 46/52 ps, ss_hot 68/63 ps,
* ff_cold 33/47 ps (fall/rise) with Wp = 2 Wn; so Wp = 2 Wn throughout, min L. At 1.4 GHz a CKIN
* period is 714 ps = 11 FO4 at ss_hot; cell 0's loop is 3 TSPC stages + inverter (~4 FO4).
* Cells 1-3 run at <= 700 MHz: minimum devices.
* Static flip-flops: transmission-gate master and slave, each held by a clocked (tristate)
* feedback inverter, so no node is ratioed (a first cut with weak always-on keepers failed: the
* NOR's 2-stack pull-up could not overdrive the keeper through the TG, docs/failures.md).
* Drain and source areas: W x 0.29 um, perimeters 2(W + 0.29) um (unshared diffusions).
* Wire loads until drawn: 2 fF a net + 1 fF a fan-out (capacitors Cw*).
* Devices: cell 0 = 38 transistors, cells 1-3 = 50 each, output inverter 2: 190 transistors
* (+ 47 wire-load capacitors). Static flip-flops cost 16 each; this is above the ~100 aimed at.
*
* Measured (ideal CKIN, P stepped 0..5 on DIVOUT's falls, private decks): counts right up to
* 1.7 GHz at ss_hot (fails at 1.8: cell 0's Q2 stage-1 pull-up), at 1.4 GHz at ff_cold and tt, and
* down to 0.45 GHz at ss_hot; DIVOUT high 5.62 ns at 1.4 GHz ss_hot; 0.29 mW at 1 GHz tt.
* Start-up: from any of the 256 power-up states the second DIVOUT cycle is already right.

.subckt mmd VDD VSS CKIN P0 P1 P2 P3 DIVOUT

*================ cell 0: TSPC, clock CKIN ================
* FF1_0: Q1b_0 <= NAND(q1b_0, q2b_0) = Q1 + Q2 = NOT(Q1 next)
* stage 1 (transparent while CKIN low): parallel pMOS wide enough to charge x1 in half a period
XA01 n01a q1b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 3x min: charges x1 within 357 ps at ss_hot
XA02 n01a q2b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as XA01
XA03 x1_0 CKIN n01a VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ clock device in series (stacks the leakage path)
XA04 x1_0 q1b_0 n01b VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack pull-down at 2x min = one min nMOS
XA05 n01b q2b_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA04
* stage 2 (precharged while CKIN low, evaluates while high)
XA06 y1_0 CKIN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge: 2x min pMOS, half a period is ample
XA07 y1_0 x1_0 n01c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate stack 2x min: y falls in ~1 FO4
XA08 n01c CKIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA07
* stage 3 (output, holds while CKIN low)
XA09 q1b_0 y1_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives 3 gates + inverter: 1.5x the stack below
XA10 q1b_0 CKIN n01d VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack at 2x min
XA11 n01d y1_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA10
* weak keeper on the output node (the node that floats for half a CKIN period and feeds static logic)
XA12 q1b_0 q1_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: 1/7 of the stage-3 drive, holds against leakage
XA13 q1b_0 q1_0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up half of the keeper
* Q1 of cell 0 = C_1, the clock of cell 1 (6 gates + wire)
XA14 q1_0 q1b_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x min: ~15 fF of clock load in ~1 FO4
XA15 q1_0 q1b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ Wp = 2 Wn

* FF2_0: Q2b_0 <= NOT(Q1.Q2.P0 + Q1b.Q2b.mi), mi = q1_1.q2_1 (mod line of cell 1)
* stage 1 pull-up: (Q1 | Q2 | P0) in series with (Q1b | Q2b | q1_1 | q2_1) in series with clock
XB01 n02a q1_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 3-stack: 4x min so the stack = one 1.26 pMOS
XB02 n02a q2_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XB01
XB03 n02a P0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XB01
XB04 n02b q1b_0 n02a VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XB01
XB05 n02b q2b_0 n02a VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XB01
XB06 n02b q1_1 n02a VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XB01
XB07 n02b q2_1 n02a VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XB01
XB08 x2_0 CKIN n02b VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ clock device of the stack, as XB01
* stage 1 pull-down: Q1.Q2.P0 and Q1b.Q2b.q1_1.q2_1; the slow inputs (P0, mod line) sit at VSS
XB09 x2_0 q1_0 n02c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 3-stack at 2x min: fast inputs next to x2
XB10 n02c q2_0 n02d VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XB09
XB11 n02d P0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XB09
XB12 x2_0 q1b_0 n02e VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 4-stack at 2x min: has a whole CKIN period to fall
XB13 n02e q2b_0 n02f VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XB12
XB14 n02f q1_1 n02g VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XB12
XB15 n02g q2_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XB12
* stages 2 and 3 as in FF1_0
XB16 y2_0 CKIN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA06
XB17 y2_0 x2_0 n02h VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA07
XB18 n02h CKIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA08
XB19 q2b_0 y2_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as XA09
XB20 q2b_0 CKIN n02i VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA10
XB21 n02i y2_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA11
XB22 q2_0 q2b_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Q2 of cell 0: 2 gates, min inverter
XB23 q2_0 q2b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
* no keeper on q2b_0: the inverter XB22/23 reads it, and it floats for half a period only

*================ cells 1-3: static CMOS, clock C_k = q1 of cell k-1 ================
Xc1 VDD VSS q1_0 P1 q1_2 q2_2 q1_1 q2_1 mmd_cell
Xc2 VDD VSS q1_1 P2 q1_3 q2_3 q1_2 q2_2 mmd_cell
Xc3 VDD VSS q1_2 P3 VDD VDD q1_3 q2_3 mmd_cell

* DIVOUT = NOT Q1 of cell 3 (rises when cell 3 leaves A_mod)
XD1 DIVOUT q1_3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x min: DTC input 10 fF + logic + wire in ~1 FO4
XD2 DIVOUT q1_3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ Wp = 2 Wn

* wire load until drawn: 2 fF a net + 1 fF a fan-out
Cw01 CKIN VSS 8f $ wire load until drawn: 6 clocked stages
Cw02 x1_0 VSS 3f $ wire load until drawn
Cw03 y1_0 VSS 3f $ wire load until drawn
Cw04 q1b_0 VSS 6f $ wire load until drawn: FF1, FF2, inverter, keeper
Cw05 q1_0 VSS 9f $ wire load until drawn: FF2, keeper, cell 1 (inverter, 4 TG, NOR, AOI)
Cw06 x2_0 VSS 3f $ wire load until drawn
Cw07 y2_0 VSS 3f $ wire load until drawn
Cw08 q2b_0 VSS 5f $ wire load until drawn: FF1, FF2, inverter
Cw09 q2_0 VSS 3f $ wire load until drawn: FF2
Cw10 DIVOUT VSS 2f $ wire load until drawn (the DTC and the logic are the deck's loads)
Cw11 P0 VSS 3f $ wire load until drawn
.ends mmd

* One static 2/3 cell (cells 1-3): C clock, P program bit, Q1N/Q2N = Q1, Q2 of the next cell
* (its mod line mo = Q1N.Q2N; tie both to VDD in the last cell), Q1/Q2 outputs. 42 transistors
* (the last cell's AOI loses 4 through the ties, which leave those devices on: kept for symmetry,
* count 42). Wire loads per net inside.
.subckt mmd_cell VDD VSS C P Q1N Q2N Q1 Q2
XI1 cb C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ local inverted clock: 4 TG gates, min inverter
XI2 cb C VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
* D1 = NOR(Q1, Q2): next Q1, and "state B" for the mod term
XN1 d1 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
XN2 d1 Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
XN3 nn1 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack of 2x min: rises in ~2 FO4, << a 1.43 ns period
XN4 d1 Q2 nn1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XN3
* G2 = NOT(Q1.Q2.P + D1.Q1N.Q2N) = next Q2b
XG1 g2 Q1 ng1 VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ 3-stack at 1.5x min
XG2 ng1 Q2 ng2 VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1
XG3 ng2 P VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1 (P, slow, at VSS)
XG4 g2 d1 ng3 VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1
XG5 ng3 Q1N ng4 VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1
XG6 ng4 Q2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1
XG7 ng5 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack of 2x min
XG8 ng5 Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
XG9 ng5 P VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
XG10 g2 d1 ng5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
XG11 g2 Q1N ng5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
XG12 g2 Q2N ng5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
* FF1: master (transparent while C low) d1 -> m1, slave (while C high) mb1 -> Q1b -> Q1
XF1 d1 cb m1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TG, min nMOS
XF2 d1 C m1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TG, 2x pMOS for a symmetric pass
XF3 mb1 m1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min inverter
XF4 mb1 m1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
XF5 kf1 mb1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback (on while C high): min, only holds m1
XF6 m1 cb kf1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ its clock device, min
XF5b m1 C kf2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ its clock device, min
XF6b kf2 mb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
XF7 mb1 C q1b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave TG, min nMOS
XF8 mb1 cb q1b VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave TG pMOS
XF9 Q1 q1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Q1 is the next cell's clock (~11 fF): 2x min
XF10 Q1 q1b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ Wp = 2 Wn
XF11 kf3 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback (on while C low): min
XF12 q1b C kf3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ its clock device, min
XF11b q1b cb kf4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ its clock device, min
XF12b kf4 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
* FF2: g2 -> m2 -> mb2 -> Q2 (slave node) -> q2b
XH1 g2 cb m2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TG as XF1
XH2 g2 C m2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TG as XF2
XH3 mb2 m2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min inverter
XH4 mb2 m2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
XH5 kh1 mb2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback as XF5
XH6 m2 cb kh1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XF6
XH5b m2 C kh2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XF5b
XH6b kh2 mb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XF6b
XH7 mb2 C Q2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave TG as XF7
XH8 mb2 cb Q2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave TG as XF8
XH9 q2b Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min inverter (q2b drives only the keeper)
XH10 q2b Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
XH11 kh3 q2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback as XF11
XH12 Q2 C kh3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XF12
XH11b Q2 cb kh4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XF11b
XH12b kh4 q2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XF12b
* wire load until drawn: 2 fF a net + 1 fF a fan-out
Cw1 cb VSS 6f $ wire load until drawn: 4 TG gates
Cw2 d1 VSS 4f $ wire load until drawn: TG, AOI
Cw3 g2 VSS 3f $ wire load until drawn: TG
Cw4 m1 VSS 3f $ wire load until drawn
Cw5 mb1 VSS 4f $ wire load until drawn: TG, keeper
Cw6 q1b VSS 3f $ wire load until drawn
Cw7 Q1 VSS 11f $ wire load until drawn: NOR, AOI, keeper, previous AOI, next cell clock (inverter + 4 TG)
Cw8 m2 VSS 3f $ wire load until drawn
Cw9 mb2 VSS 4f $ wire load until drawn: TG, keeper
Cw10 Q2 VSS 6f $ wire load until drawn: inverter, NOR, AOI, previous AOI
Cw11 q2b VSS 3f $ wire load until drawn: keeper
Cw12 P VSS 3f $ wire load until drawn
.ends mmd_cell
