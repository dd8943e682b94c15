* buf: OUT = IN and EN, a tapered CMOS chain into the converter's 200 fF
.subckt buf VDD VSS IN EN OUT
* nand2: EN low holds NB high, so OUT stays low and nothing toggles
* IN on the top nmos: the least load on the ring's CK tap
* pmos 1.6 against a stack worth 0.6: equal rise and fall delays
XMPA NB IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMPB NB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMNA NB IN NS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNB NS EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* taper about 3 a stage: fo3 at L 0.15 is 43 ps at tt, 55 ps at ss_hot
* pmos 2.5-2.6x the nmos: equal rise and fall in that row
* (tools/tables.py delay tables)
* inv1: 5.6 um of gate, about 5 fF (Cgg/W 0.86 n, 1.02 p fF/um)
XMP1 N1 NB VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 N1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* inv2: 17.5 um, about 16 fF
XMP2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 m=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* inv3: 54 um, about 50 fF; fan-out 4 into 200 fF
XMP3 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 m=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN3 OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 m=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire loads until drawn: 2 fF a net, 1 fF a fan-out
CWNB NB VSS 3f
CWNS NS VSS 2f
CWN1 N1 VSS 3f
CWN2 N2 VSS 3f
CWOUT OUT VSS 3f
.ends buf
