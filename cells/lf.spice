* lf
* nc1 is the node a whole-loop deck starts by .ic, with VCTRL.
.subckt lf VDD VSS VCTRL VREF VREFH PRE PREH
XR1  VCTRL nc1 VSS sky130_fd_pr__res_high_po_0p35 l=16      $ 17.0 kOhm, high poly as the bias cell's RS: Icp R1 tracks
XC1  nc1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=26      $ 26 x 1.81 pF = 47.1 pF
XC2  VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2     $ 2 x 1.81 pF = 3.6 pF
* select: SL = PRE and not PREH (VREF), SH = PRE and PREH (VREFH)
XMhp PREHB PREH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ static logic, speed irrelevant
XMhn PREHB PREH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa1 SLB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ nand(PRE, PREHB)
XMa2 SLB PREHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa3 SLB PRE nla VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa4 nla PREHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa5 SL SLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa6 SL SLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1 SHB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ nand(PRE, PREH)
XMb2 SHB PREH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3 SHB PRE nha VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4 nha PREH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb5 SH SHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb6 SH SHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* transmission gates: C1 is charged directly, not through R1
XMtn1 VCTRL SL  VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ low Vt: with Mtp1 ~1.8 kOhm at 1.1 V, ss_hot; standard devices were 36 kOhm there
XMtp1 VCTRL SLB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pfet ~3x weaker per um: 2x W; L 0.5 for low off leakage
XMtn2 nc1 SL  VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtp2 nc1 SLB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtn3 VCTRL SH  VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtp3 VCTRL SHB VREFH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtn4 nc1 SH  VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtp4 nc1 SHB VREFH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire loads until drawn: 2 fF a net plus 1 fF a fan-out
Cw1 PREHB VSS 4f   $ wire load until drawn
Cw2 nc1   VSS 4f   $ wire load until drawn
Cw3 VCTRL VSS 4f   $ wire load until drawn
Cw4 VREF  VSS 4f   $ wire load until drawn
Cw5 VREFH VSS 4f   $ wire load until drawn
Cw6 SLB   VSS 5f   $ wire load until drawn
Cw7 SL    VSS 4f   $ wire load until drawn
Cw8 SHB   VSS 5f   $ wire load until drawn
Cw9 SH    VSS 4f   $ wire load until drawn
Cw10 nla  VSS 2f   $ wire load until drawn
Cw11 nha  VSS 2f   $ wire load until drawn
.ends lf
