* buf: CMOS output buffer, the ring's CK tap into the converter's sampling-clock input (200 fF).
*
* OUT = IN AND EN: a NAND2 gate (EN = 0 holds its output high, so OUT stays low and nothing
* toggles) and three inverters tapered by about 3.3 into 200 fF plus the wire.
*   stage input caps (gate ~1.5 fF per um of W at L 0.15):
*   NAND 1.2/1.2 um (3.6 fF on IN) -> inv1 1.6/3.2 (7 fF) -> inv2 5/10 (22 fF) -> inv3 15/30 (68 fF)
*   -> 200 fF + 3 fF wire.
* Taper 3.0..3.3 keeps each edge near the FO3 time of the kit (~35 ps at tt, ~55 ps at ss_hot for
* 20-80 %), inside the 80 ps limit at every corner; PMOS twice the NMOS for equal rise and fall.
* Power at 1 GHz ~ (200 + ~160 fF of own load) * VDD^2 * f ~ 1.2 mW at tt.
* Devices: 10 MOSFETs. Wire loads (explicit capacitors) until drawn.
.subckt buf VDD VSS IN EN OUT
* NAND2: series NMOS 1.2 um each (pull-down equal to a 0.6 um inverter), PMOS 1.2 um each;
* IN on the lower-capacitance top NMOS and one PMOS: 3.6 fF on the ring's CK tap
XMPA NB IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPB NB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNA NB IN NS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNB NS EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* inv1: fan-out 3 from the NAND
XMP1 N1 NB VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 N1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* inv2: fan-out 3.1
XMP2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 m=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* inv3: fan-out 3.1 into the stage, 3.0 into 200 fF
XMP3 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 m=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN3 OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 m=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire loads until drawn: 2 fF a net + 1 fF a fan-out
CWNB NB VSS 3f
CWNS NS VSS 2f
CWN1 N1 VSS 3f
CWN2 N2 VSS 3f
CWOUT OUT VSS 3f
.ends buf
