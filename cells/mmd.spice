.subckt mmd VDD VSS CKIN P0 P1 P2 P3 DIVOUT
* four 2/3 cells, ratio 16 + 8.P3 + 4.P2 + 2.P1 + P0. A cell's state (Q1 Q2) runs
* A_mod (1 1) or A (1 0), then C (0 1) when it swallows, then B (0 0); Q1 is the next cell's clock,
* and each cell samples its mod line (the next cell's Q1.Q2) in state B, so every mod line is retimed
* in its own cell and any power-up state is a state of the cycle.
* P is taken once an output cycle, each bit when its cell leaves A_mod: P3 three clock-to-Q after
* the CKIN edge that raises DIVOUT, P2, P1 and P0 4, 6 and 7 CKIN periods (and a clock-to-Q) after
* it, and they set the cycle that this rise begins. DIVOUT stays high 8 + P periods, so P may change
* on DIVOUT's fall: a P changed on the fall after rise k sets the cycle from rise k+1 to rise k+2.
* sizes from the kit's L 0.15 inverter delay rows: Wp = 2 Wn; minimum devices off the CKIN path.

* cell 0: TSPC, clock CKIN
* FF1_0: Q1b_0 <= NAND(q1b_0, q2b_0) = Q1 + Q2 = NOT(Q1 next)
* stage 1 (transparent while CKIN low): parallel pMOS wide enough to charge x1 in half a period
XA01 n01a q1b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 3x min: charges x1 within 357 ps at ss_hot
XA02 n01a q2b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as XA01
XA03 x1_0 CKIN n01a VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ clock device in series (stacks the leakage path)
XA04 x1_0 q1b_0 n01b VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack pull-down at 2x min = one min nMOS
XA05 n01b q2b_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XA04
* stage 2 (precharged while CKIN low, evaluates while high)
XA06 y1_0 CKIN VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1 $ precharge 3x min: y1 rises within half a period of the fastest ring at ss and -40 C
XA07 y1_0 x1_0 n01c VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1 $ evaluate stack 3x min
XA08 n01c CKIN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1 $ as XA07
* stage 3 (output, holds while CKIN low)
XA09 q1b_0 y1_0 VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 6x min: q1b swings rail to rail into the wider q1 driver
XA10 q1b_0 CKIN n01d VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ 2-stack at 4x min
XA11 n01d y1_0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ as XA10
* weak keeper: q1b_0 floats half a CKIN period and feeds static logic; every leakage path into a
* floating node of cell 0 runs through an off clock device in series with a data device
XA12 q1b_0 q1_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: 1/7 of the stage-3 drive, holds against leakage
XA13 q1b_0 q1_0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up half of the keeper
* Q1 of cell 0 = C_1, the clock of cell 1 (6 gates + wire)
XA14 q1_0 q1b_0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x min: cell 1's clock, twice the load of a static cell
XA15 q1_0 q1b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ Wp = 2 Wn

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
XB16 y2_0 CKIN VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1 $ as XA06
XB17 y2_0 x2_0 n02h VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1 $ as XA07
XB18 n02h CKIN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1 $ as XA08
XB19 q2b_0 y2_0 VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ as XA09
XB20 q2b_0 CKIN n02i VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ as XA10
XB21 n02i y2_0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ as XA11
XB22 q2_0 q2b_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Q2 of cell 0: 2 gates, min inverter
XB23 q2_0 q2b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
* no keeper on q2b_0: the inverter XB22/23 reads it, and it floats for half a period only

* cells 1-3: static CMOS, clock C_k = q1 of cell k-1
* cell 1 at twice the widths: it is clocked at up to CKIN/2, the fastest of the static cells
Xc1 VDD VSS q1_0 P1 q1_2 q2_2 q1_1 q2_1 b_1 mmd_cell_x2
Xc2 VDD VSS q1_1 P2 q1_3 q2_3 q1_2 q2_2 b_2 mmd_cell
Xc3 VDD VSS q1_2 P3 VDD VDD q1_3 q2_3 b_3 mmd_cell

* output retimed on cell 1's clock
* the chain's own edge (NOT Q1 of cell 3) comes four clock-to-Q after its CKIN edge, near a whole
* ring period at ff_cold, with the jitter of all four cells. A flop on q1_0 takes it again: with
* cells 1 and 2 in state B, the rise of q1_0 is the CKIN edge that clocks cell 3, and the flop then
* takes cell 3's next NOT Q1, else it holds (DIVOUT+ = B1.B2 ? NOT B3 : DIVOUT). So DIVOUT follows its
* CKIN edge by cell 0's clock-to-Q and one flop, and the flop's inputs settle a q1_0 period early.
* A flop on CKIN itself, fed from cell 0's state, missed its edge at ss_hot: its data came too late.
* nh = NAND(b_1, b_2)
XR01 nh b_1 nr1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack at 2x min: b_1 is the late input
XR02 nr1 b_2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XR01
XR03 nh b_1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x min
XR04 nh b_2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XR03
* NOT B3, settled eight CKIN periods before it is used
XR05 nb3 b_3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
XR06 nb3 b_3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
* an = NOT DIVOUT+ = NOT(b_1.b_2.nb3 + nh.DIVOUT): b_1 reaches an through one gate (set) or two (reset).
* B1 comes a cell-1 clock-to-Q after one q1_0 edge and must reach the master before the next, two
* CKIN periods later; with an AND and an inverter more on this path the divider stuck at ss_hot.
XR07 an b_1 nr2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 3-stack at 3x min, late input next to an
XR08 nr2 b_2 nr3 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as XR07
XR09 nr3 nb3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as XR07
XR10 an nh nr4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack at 2x min
XR11 nr4 DIVOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XR10
XR12 nr5 b_1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2-stack at 4x min
XR13 nr5 b_2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XR12
XR14 nr5 nb3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XR12
XR15 an nh nr5 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XR12
XR16 an DIVOUT nr5 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XR12
* static master-slave flop on q1_0: no dynamic node, so DIVOUT has no clock glitch
XR17 ckb q1_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ local inverted clock, 4 TG gates, as in the cells
XR18 ckb q1_0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
XR19 an ckb rm VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master TG, open while q1_0 low
XR20 an q1_0 rm VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TG pMOS
XR21 rmb rm VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x min: drives the slave TG
XR22 rmb rm VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ Wp = 2 Wn
XR23 kr1 rmb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback (on while q1_0 high): min
XR24 rm ckb kr1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ its clock device, min
XR25 rm q1_0 kr2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ its clock device, min
XR26 kr2 rmb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
XR27 rmb q1_0 rs VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave TG, open while q1_0 high
XR28 rmb ckb rs VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TG pMOS
XR29 rq rs VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ rq = NOT DIVOUT: drives the output inverter
XR30 rq rs VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ Wp = 2 Wn
XR31 kr3 rq VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback (on while q1_0 low): min
XR32 rs q1_0 kr3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ its clock device, min
XR33 rs ckb kr4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ its clock device, min
XR34 kr4 rq VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
XD1 DIVOUT rq VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x min: DTC input 10 fF, logic and AOI in ~1 FO4
XD2 DIVOUT rq VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ Wp = 2 Wn

* wire load until drawn: 2 fF a net + 1 fF a fan-out
Cw01 CKIN VSS 8f $ wire load until drawn: 6 clocked stages
Cw02 x1_0 VSS 3f $ wire load until drawn
Cw03 y1_0 VSS 3f $ wire load until drawn
Cw04 q1b_0 VSS 6f $ wire load until drawn: FF1, FF2, inverter, keeper
Cw05 q1_0 VSS 11f $ wire load until drawn: FF2, keeper, cell 1 (inverter, 4 TG, NOR, AOI), output flop (inverter, 4 TG)
Cw06 x2_0 VSS 3f $ wire load until drawn
Cw07 y2_0 VSS 3f $ wire load until drawn
Cw08 q2b_0 VSS 5f $ wire load until drawn: FF1, FF2, inverter
Cw09 q2_0 VSS 3f $ wire load until drawn: FF2
Cw10 DIVOUT VSS 3f $ wire load until drawn: AOI (the DTC and the logic are the deck's loads)
Cw12 nh VSS 3f $ wire load until drawn
Cw14 rq VSS 4f $ wire load until drawn
Cw15 ckb VSS 6f $ wire load until drawn: 4 TG gates
Cw16 rm VSS 3f $ wire load until drawn
Cw17 rmb VSS 4f $ wire load until drawn
Cw18 rs VSS 3f $ wire load until drawn
Cw19 an VSS 3f $ wire load until drawn
Cw11 P0 VSS 3f $ wire load until drawn
.ends mmd

* static 2/3 cell; Q1N, Q2N are the next cell's Q1, Q2 (its mod line), tied high in the last cell
.subckt mmd_cell VDD VSS C P Q1N Q2N Q1 Q2 D1
XI1 cb C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ local inverted clock: 4 TG gates, min inverter
XI2 cb C VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp = 2 Wn
* D1 = NOR(Q1, Q2): next Q1, and state B
XN1 D1 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
XN2 D1 Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
XN3 nn1 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack of 2x min: rises in ~2 FO4, << a 1.43 ns period
XN4 D1 Q2 nn1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XN3
* G2 = NOT(Q1.Q2.P + D1.Q1N.Q2N) = next Q2b
XG1 g2 Q1 ng1 VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ 3-stack at 1.5x min
XG2 ng1 Q2 ng2 VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1
XG3 ng2 P VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1 (P, slow, at VSS)
XG4 g2 D1 ng3 VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1
XG5 ng3 Q1N ng4 VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1
XG6 ng4 Q2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ as XG1
XG7 ng5 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack of 2x min
XG8 ng5 Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
XG9 ng5 P VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
XG10 g2 D1 ng5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
XG11 g2 Q1N ng5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
XG12 g2 Q2N ng5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XG7
* FF1: master (transparent while C low) D1 -> m1, slave (while C high) mb1 -> Q1b -> Q1
XF1 D1 cb m1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TG, min nMOS
XF2 D1 C m1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TG, 2x pMOS for a symmetric pass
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
Cw2 D1 VSS 5f $ wire load until drawn: TG, AOI, output logic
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

.subckt mmd_cell_x2 VDD VSS C P Q1N Q2N Q1 Q2 D1
* mmd_cell at twice every device width, its wire loads as the cell's
XI1 cb C VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2 cb C VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XN1 D1 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 D1 Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3 nn1 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XN4 D1 Q2 nn1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XG1 g2 Q1 ng1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1
XG2 ng1 Q2 ng2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1
XG3 ng2 P VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1
XG4 g2 D1 ng3 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1
XG5 ng3 Q1N ng4 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1
XG6 ng4 Q2N VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.366 as=0.366 pd=3.1 ps=3.1
XG7 ng5 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XG8 ng5 Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XG9 ng5 P VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XG10 g2 D1 ng5 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XG11 g2 Q1N ng5 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XG12 g2 Q2N ng5 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XF1 D1 cb m1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF2 D1 C m1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XF3 mb1 m1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF4 mb1 m1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XF5 kf1 mb1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF6 m1 cb kf1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF5b m1 C kf2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF6b kf2 mb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF7 mb1 C q1b VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF8 mb1 cb q1b VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XF9 Q1 q1b VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XF10 Q1 q1b VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XF11 kf3 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF12 q1b C kf3 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF11b q1b cb kf4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF12b kf4 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH1 g2 cb m2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH2 g2 C m2 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XH3 mb2 m2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH4 mb2 m2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XH5 kh1 mb2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH6 m2 cb kh1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH5b m2 C kh2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH6b kh2 mb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH7 mb2 C Q2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH8 mb2 cb Q2 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XH9 q2b Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH10 q2b Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94
XH11 kh3 q2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH12 Q2 C kh3 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH11b Q2 cb kh4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH12b kh4 q2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wire load until drawn: 2 fF a net + 1 fF a fan-out
Cw1 cb VSS 6f $ wire load until drawn: 4 TG gates
Cw2 D1 VSS 5f $ wire load until drawn: TG, AOI, output logic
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
.ends mmd_cell_x2
