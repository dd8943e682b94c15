.subckt dtc VDD VSS IN D0 D1 D2 D3 D4 D5 D6 D7 D8 OUT

* input buffer
* GR off the precharge; GD two stages later steps the DAC, once XMP0 is off
XBA1P INB IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBA1N INB IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBA2P GR INB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBA2N GR INB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBA3P GDB GR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA3N GDB GR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBA4P GD GDB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBA4N GD GDB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge of the ramp node
* it also carries the sink's current between edges, so X sits a little below VDD
XMP0 X GR VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ramp current, always on
* cascode sink, 3x the bias branch: I about 0.2 mA sets the range VDD*Cdac/I
* sink and bias carry no decoupling on purpose: the DAC's step couples into NC and NB, and
* they must settle well before the earliest trip, else the error follows code squared
XMS2 X NC S1 VSS sky130_fd_pr__nfet_01v8 W=31 L=0.3 nf=8 ad=4.495 as=5.619 pd=33.32 ps=41.65
XMS1 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.5 nf=8 ad=2.61 as=3.262 pd=20.32 ps=25.4
* bias: (VDD - Vgs)/R in high poly, so I tracks the poly and the range the R*Cox product
XRB1 VDD NC VSS sky130_fd_pr__res_high_po_0p35 l=3.7
XRB2 NC NB VSS sky130_fd_pr__res_high_po_0p35 l=3.3
XMB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fixed load on X
* sets how far the largest step lands above the trip: too little and low codes bend
XCF X VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* comparator: the same slope reaches it at every code
XMP1 Y1 X VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 Y1 X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP3 OUT Y2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN3 OUT Y2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* cap DAC: gate on X, both plates on the bit's line B
* a PMOS (line as well) and an NMOS of equal gate area a unit, so the unit's
* capacitance near the trip is alike with its line high or low
* a line falls VDD to 0 at GD when its bit is 0: X steps down, code 0 the most
XCB0 B0 X B0 B0 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB0 B0 X B0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1 B1 X B1 B1 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB1 B1 X B1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2 B2 X B2 B2 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB2 B2 X B2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3 B3 X B3 B3 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB3 B3 X B3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4 B4 X B4 B4 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB4 B4 X B4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB5 B5 X B5 B5 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB5 B5 X B5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCM1 M1 X M1 M1 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM1 M1 X M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCM2 M2 X M2 M2 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM2 M2 X M2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCM3 M3 X M3 M3 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM3 M3 X M3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCM4 M4 X M4 M4 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM4 M4 X M4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCM5 M5 X M5 M5 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM5 M5 X M5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCM6 M6 X M6 M6 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM6 M6 X M6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCM7 M7 X M7 M7 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM7 M7 X M7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit inverters
XI0P D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0N D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P D3B D3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N D3B D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P D4B D4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4N D4B D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5P D5B D5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5N D5B D5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* line drivers: Bk = nand(GD, not Dk), high between edges, so D may change then
* sized with the line's load, so every line settles alike
XGB0PA B0 GD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB0PB B0 D0B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB0NA B0 GD GB0S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB0NB GB0S D0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB1PA B1 GD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB1PB B1 D1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB1NA B1 GD GB1S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB1NB GB1S D1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB2PA B2 GD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB2PB B2 D2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB2NA B2 GD GB2S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB2NB GB2S D2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB3PA B3 GD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB3PB B3 D3B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB3NA B3 GD GB3S VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGB3NB GB3S D3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGB4PA B4 GD VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XGB4PB B4 D4B VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XGB4NA B4 GD GB4S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB4NB GB4S D4B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB5PA B5 GD VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGB5PB B5 D5B VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGB5NA B5 GD GB5S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGB5NB GB5S D5B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGM1PA M1 GD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM1PB M1 T1N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM1NA M1 GD GM1S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM1NB GM1S T1N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM2PA M2 GD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM2PB M2 T2N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM2NA M2 GD GM2S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM2NB GM2S T2N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM3PA M3 GD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM3PB M3 T3N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM3NA M3 GD GM3S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM3NB GM3S T3N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM4PA M4 GD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM4PB M4 T4N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM4NA M4 GD GM4S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM4NB GM4S T4N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM5PA M5 GD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM5PB M5 T5N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM5NA M5 GD GM5S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM5NB GM5S T5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM6PA M6 GD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM6PB M6 T6N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM6NA M6 GD GM6S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM6NB GM6S T6N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM7PA M7 GD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM7PB M7 T7N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGM7NA M7 GD GM7S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM7NB GM7S T7N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* thermometer decoder: TkN = 0 when 4*D8 + 2*D7 + D6 >= k
* T1N = nor3(D6, D7, D8)
XK1PA K1P1 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XK1PB K1P2 D7 K1P1 VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XK1PC T1N D8 K1P2 VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XK1NA T1N D6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1NB T1N D7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1NC T1N D8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* T2N = nor2(D7, D8)
XK2PB K2P1 D7 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK2PC T2N D8 K2P1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK2NB T2N D7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2NC T2N D8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* T3N = not(D8 + D6.D7)
XK3PC K3P1 D8 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK3PA T3N D6 K3P1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK3PB T3N D7 K3P1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK3NC T3N D8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3NA T3N D6 K3N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK3NB K3N1 D7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* T4N = not D8
XK4P T4N D8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK4N T4N D8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* T5N = not(D8.(D6 + D7))
XK5PC T5N D8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK5PA K5P1 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK5PB T5N D7 K5P1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK5NC T5N D8 K5N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK5NA K5N1 D6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK5NB K5N1 D7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* T6N = nand2(D7, D8)
XK6PB T6N D7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK6PC T6N D8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK6NB T6N D7 K6N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK6NC K6N1 D8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* T7N = nand3(D6, D7, D8)
XK7PA T7N D6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK7PB T7N D7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK7PC T7N D8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK7NA T7N D6 K7N1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XK7NB K7N1 D7 K7N2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XK7NC K7N2 D8 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* wire loads until drawn: 2 fF a net + 1 fF a fan-out
CWINB INB VSS 3f
CWGR GR VSS 3f
CWGDB GDB VSS 3f
CWGD GD VSS 3f
CWNB NB VSS 3f
CWNC NC VSS 3f
CWS1 S1 VSS 3f
CWY1 Y1 VSS 3f
CWY2 Y2 VSS 3f
CWOUT OUT VSS 3f
CWB0 B0 VSS 3f
CWB1 B1 VSS 3f
CWB2 B2 VSS 3f
CWB3 B3 VSS 3f
CWB4 B4 VSS 3f
CWB5 B5 VSS 3f
CWM1 M1 VSS 3f
CWM2 M2 VSS 3f
CWM3 M3 VSS 3f
CWM4 M4 VSS 3f
CWM5 M5 VSS 3f
CWM6 M6 VSS 3f
CWM7 M7 VSS 3f
CWD0B D0B VSS 3f
CWD1B D1B VSS 3f
CWD2B D2B VSS 3f
CWD3B D3B VSS 3f
CWD4B D4B VSS 3f
CWD5B D5B VSS 3f
CWT1N T1N VSS 3f
CWT2N T2N VSS 3f
CWT3N T3N VSS 3f
CWT4N T4N VSS 3f
CWT5N T5N VSS 3f
CWT6N T6N VSS 3f
CWT7N T7N VSS 3f
CWX X VSS 16f
CWGD2 GD VSS 10f
.ends dtc
