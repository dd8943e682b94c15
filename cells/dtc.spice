.subckt dtc VDD VSS IN D0 D1 D2 D3 D4 D5 D6 D7 D8 OUT

* input buffer
* IN sees 1.5 um of gate; GR drives the 22 um ramp switches with a 20-30 ps edge
XBA1P INB IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBA1N INB IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBA2P GR INB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBA2N GR INB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ramp: precharge, discharge switch, poly resistor
* precharge 16 um: ~0.18 kOhm x 1.6 pF at ss_hot. A code change kicks X by up to 1 V through
* the loads' gates, 1 ns after IN falls; X must be back within 0.5 mV (1 ps) 6 ns later.
XMP0 X GR VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 6 % of the ramp resistance: keeps the MOS corner spread out of the range
XMN0 XR GR VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* high poly 0.69 x 3.75 um, 2.29 kOhm tt: range = R*511*dC*ln(VDD/Vth) ~ 1.6 ns at ff_cold
XR0 X XR VSS sky130_fd_pr__res_high_po_0p69 l=3.75

* restoring inverters, skewed for X falling, OUT rising
* inv1 strong, Wp/Wn 4.8: trips at ~0.58 VDD; a large K keeps its slow-input bow small
XMP1 Y1 X VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 Y1 X VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* inv2 minimum, NMOS-strong: the least charge on Y1
XMP2 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=2.18 ps=2.18
* inv3 PMOS-strong, into the PFD's FB
XMP3 OUT Y2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN3 OUT Y2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08

* switched loads: NMOS gate on X, source and drain on the bank's line
* unit 0.42/0.8: 2.74 fF with its line low, 0.64 fF with it at VDD (ratio 0.30)
* 48 units always on: C_on/C_total grows less steeply at low codes, which flattens the
* S-shaped part of the lag's correction
XCF VSS X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=48 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC0 L0 X L0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1 L1 X L1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2 L2 X L2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3 L3 X L3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4 L4 X L4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5 L5 X L5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6 M1 X M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7 M2 X M2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8 M3 X M3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9 M4 X M4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10 M5 X M5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11 M6 X M6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12 M7 X M7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* line drivers: one inverter a unit, the pull-down through high poly
* the on-loads' charge returns through 27.5 kOhm a unit (tt): their lag behind X takes delay off
* as the code grows and bends the other way from inv1's bow. Poly tracks the ramp's own poly over
* corners; an NMOS 0.42/2.0 in its place lagged most at ss_hot and least at ff_cold, so the bow
* could not be cancelled at all three. Widths follow the bank (0.35 um a unit, 5.73 um per 16),
* all 29 um long; the PMOS, 0.42 um a unit, gives every bank the same lag for the off-loads.
* D0..D5 take their drivers' gates directly: 1.1 fF a unit, 35 fF on D5.
XDN0 L0R D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP0 L0 D0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD0 L0 L0R VSS sky130_fd_pr__res_high_po_0p35 l=28.50
XDN1 L1R D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP1 L1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD1 L1 L1R VSS sky130_fd_pr__res_high_po_0p69 l=28.08
XDN2 L2R D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP2 L2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD2 L2 L2R VSS sky130_fd_pr__res_high_po_1p41 l=28.71
XDN3 L3R D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP3 L3 D3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD3 L3 L3R VSS sky130_fd_pr__res_high_po_2p85 l=29.03
XDN4 L4R D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP4 L4 D4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD4 L4 L4R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XDN5 L5R D5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP5 L5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD5a L5 L5R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD5b L5 L5R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XDN6 M1R T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP6 M1 T1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD6a M1 M1R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD6b M1 M1R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD6c M1 M1R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD6d M1 M1R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XDN7 M2R T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP7 M2 T2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD7a M2 M2R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD7b M2 M2R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD7c M2 M2R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD7d M2 M2R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XDN8 M3R T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP8 M3 T3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD8a M3 M3R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD8b M3 M3R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD8c M3 M3R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD8d M3 M3R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XDN9 M4R T4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP9 M4 T4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD9a M4 M4R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD9b M4 M4R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD9c M4 M4R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD9d M4 M4R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XDN10 M5R T5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP10 M5 T5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD10a M5 M5R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD10b M5 M5R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD10c M5 M5R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD10d M5 M5R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XDN11 M6R T6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP11 M6 T6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD11a M6 M6R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD11b M6 M6R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD11c M6 M6R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD11d M6 M6R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XDN12 M7R T7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP12 M7 T7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD12a M7 M7R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD12b M7 M7R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD12c M7 M7R VSS sky130_fd_pr__res_high_po_5p73 l=29.19
XRD12d M7 M7R VSS sky130_fd_pr__res_high_po_5p73 l=29.19

* thermometer decoder: Tk = 1 when 4*D8 + 2*D7 + D6 >= k
* static gates give TkN and an inverter drives each bank: multiplexers of pass gates left the
* banks' lines a slow tail, which is code memory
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
* bank drivers 2/6 um: a bank's 64 line drivers (70 fF) in ~0.1 ns
XF1P T1 T1N VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF1N T1 T1N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2P T2 T2N VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF2N T2 T2N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3P T3 T3N VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF3N T3 T3N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4P T4 T4N VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF4N T4 T4N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF5P T5 T5N VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF5N T5 T5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF6P T6 T6N VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF6N T6 T6N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF7P T7 T7N VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF7N T7 T7N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads until drawn: 2 fF a net + 1 fF a fan-out
CWIN INB VSS 3f
CWGR GR VSS 4f
CWX X VSS 16f
CWXR XR VSS 3f
CWY1 Y1 VSS 3f
CWY2 Y2 VSS 3f
CWOUT OUT VSS 3f
CWL0 L0 VSS 3f
CWL1 L1 VSS 3f
CWL2 L2 VSS 3f
CWL3 L3 VSS 3f
CWL4 L4 VSS 3f
CWL5 L5 VSS 3f
CWM1 M1 VSS 3f
CWM2 M2 VSS 3f
CWM3 M3 VSS 3f
CWM4 M4 VSS 3f
CWM5 M5 VSS 3f
CWM6 M6 VSS 3f
CWM7 M7 VSS 3f
CWT1 T1 VSS 3f
CWT2 T2 VSS 3f
CWT3 T3 VSS 3f
CWT4 T4 VSS 3f
CWT5 T5 VSS 3f
CWT6 T6 VSS 3f
CWT7 T7 VSS 3f
CWT1N T1N VSS 3f
CWT2N T2N VSS 3f
CWT3N T3N VSS 3f
CWT4N T4N VSS 3f
CWT5N T5N VSS 3f
CWT6N T6N VSS 3f
CWT7N T7N VSS 3f
CWL0R L0R VSS 3f
CWL1R L1R VSS 3f
CWL2R L2R VSS 3f
CWL3R L3R VSS 3f
CWL4R L4R VSS 3f
CWL5R L5R VSS 3f
CWM1R M1R VSS 3f
CWM2R M2R VSS 3f
CWM3R M3R VSS 3f
CWM4R M4R VSS 3f
CWM5R M5R VSS 3f
CWM6R M6R VSS 3f
CWM7R M7R VSS 3f
.ends dtc
