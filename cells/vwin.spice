* vwin
* unclocked and slow (~10 ns); the logic filters VHI and VLO over 64 cycles.
.subckt vwin VDD VSS EN VCTRL VWHI VWLO VHI VLO
XMe1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ ENB for the VLO tail
XMe2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VHI: nmos pair, common mode 1.25 V
XMh1 hd  VWHI  hs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ reference side; gm/ID ~15 at 3 uA
XMh2 ho  VCTRL hs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ VCTRL above VWHI pulls ho low
XMh3 hd  hd  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ mirror load
XMh4 ho  hd  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh5 hs  EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ tail ~6 uA on EN; L=8 is the longest the ss bins take
XMh6 ho  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ EN = 0 holds ho high: VHI = 0
XMh7 VHI ho  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter
XMh8 VHI ho  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VLO: pmos pair, common mode 0.55 V
XMl1 ld  VCTRL ls VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ VCTRL below VWLO pulls lo low
XMl2 lo  VWLO  ls VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ reference side
XMl3 ld  ld  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ mirror load
XMl4 lo  ld  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl5 ls  ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ tail ~3 uA on ENB
XMl6 lo  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ EN = 0 holds lo high: VLO = 0
XMl7 VLO lo  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter
XMl8 VLO lo  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads until drawn: 2 fF a net plus 1 fF a fan-out
Cw1 ENB VSS 3f  $ wire load until drawn
Cw2 hs  VSS 4f  $ wire load until drawn
Cw3 ho  VSS 4f  $ wire load until drawn
Cw4 hd  VSS 4f  $ wire load until drawn
Cw5 ls  VSS 4f  $ wire load until drawn
Cw6 lo  VSS 4f  $ wire load until drawn
Cw7 ld  VSS 4f  $ wire load until drawn
.ends vwin
