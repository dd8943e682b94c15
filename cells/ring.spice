* ring: three-stage current-starved ring with a 64-band binary MIM bank

.subckt ring VDD VSS VCTRL VREF IB ICOMP B0 B1 B2 B3 B4 B5 CK FBCK
* IB_RING input, filtered again on the copy's gate
* input diode 8/1: 50 uA at gm/ID 11, Vgs 0.8 V
XMIB   IB    IB    VSS  VSS sky130_fd_pr__nfet_01v8     w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate filter 250 kOhm, 8 pF: tau 2 us (corner 80 kHz)
* the bias cell's output device lies after its own filter; this one takes that noise off the ring.
* high poly 0.35 um, 770 squares: an xhigh-poly resistor here left the whole deck's operating point singular
XRF    IB    G     VSS  sky130_fd_pr__res_high_po_0p35 l=270
* gate capacitor 800 um2
XCF    VSS   G     VSS  VSS sky130_fd_pr__nfet_01v8     w=20 l=10 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* filtered 1:1 copy, turned into a PMOS source
XMIBC  P1    G     VSS  VSS sky130_fd_pr__nfet_01v8     w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1   P1    P1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C  ICOMP P1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ICOMP diode: carries x IB_RING once the monitor sinks (1 - x) IB_RING; its twin is in the monitor
XMC    ICOMP ICOMP VSS  VSS sky130_fd_pr__nfet_01v8     w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* V-I: VCTRL sets a ratio on fixed currents; two gain cells apply it to x IB_RING
* the ring's current slope rises as x falls, so the second cell's diodes carry a fixed current beside
* the first cell's x-scaled one, and the V-I's relative gain falls with x
* first pair's tails from the filtered IB: 10 uA each
XMT1   S1    G     VSS  VSS sky130_fd_pr__nfet_01v8     w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMT2   S2    G     VSS  VSS sky130_fd_pr__nfet_01v8     w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* pair low-Vt 8/0.5, gm/ID 15: S1 stays above the tail's saturation down to VCTRL 0.55 V
XM1    DA    VCTRL S1   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2    DB    VREF  S2   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* degeneration 37 kOhm: ratio r0 about +-0.7 at +-0.4 V
XRD    S1    S2    VSS  sky130_fd_pr__res_high_po_0p35 l=40
* first cell's diodes low-Vt 20/0.5, near weak inversion
XDPA   DA    DA    YP   VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDPB   DB    DB    YP   VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* YP 0.26 V below VDD: headroom for the first cell's tail
XRYP   VDD   YP    VSS  sky130_fd_pr__res_high_po_0p35 l=12
* first cell's tail: 0.4 x IB_RING through a PMOS copy of the ICOMP diode
XMXN   PX    ICOMP VSS  VSS sky130_fd_pr__nfet_01v8     w=3.2 l=1 ad=0.928 as=0.928 pd=7.04 ps=7.04
XMXP   PX    PX    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXT   X1    PX    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1A   EA    DA    X1   VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1B   EB    DB    X1   VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* fixed 20 uA into each second-cell diode (copies of P1)
XMFA   EA    P1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB   EB    P1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second cell's diodes 20/0.5, near weak inversion
XDNA   EA    EA    Y    VSS sky130_fd_pr__nfet_01v8     w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDNB   EB    EB    Y    VSS sky130_fd_pr__nfet_01v8     w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Y about 0.33 V: headroom for the second tail; its noise is common to both diodes
XRY    Y     VSS   VSS  sky130_fd_pr__res_high_po_0p35 l=5
* second cell's tail 18/1: 2.25 x IB_RING
XMT    X     ICOMP VSS  VSS sky130_fd_pr__nfet_01v8     w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* second pair 50/0.5: one side into P, the other taken out of P through Q
XMA    P     EA    X    VSS sky130_fd_pr__nfet_01v8     w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMBB   Q     EB    X    VSS sky130_fd_pr__nfet_01v8     w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMQ    Q     Q     VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMQC   P     Q     VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* base: 1:1 copy of the ICOMP diode, x IB_RING at VCTRL = VREF
XMB    P     ICOMP VSS  VSS sky130_fd_pr__nfet_01v8     w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* summing diode: low-Vt 40/0.5 keeps P near VDD - 0.55 V, so XMA keeps its Vds
XMPD   P     P     VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 3.5x copy into the gate diodes: S carries 3.5 x IB_RING at VCTRL = VREF
XMPS   S     P     VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 ad=40.6 as=40.6 pd=280.6 ps=280.6
* starver gates
* NMOS gate diode 1.4/0.3: gm/ID 3.5 keeps the starvers' flicker small; starvers 21.4x
XMNS   S     S     VSS  VSS sky130_fd_pr__nfet_01v8     w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMNS2  T     S     VSS  VSS sky130_fd_pr__nfet_01v8     w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
* PMOS gate diode 4.2/0.35 low-Vt; starvers 21.4x
XMPT   T     T     VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98
* bank switch drivers: high VDD, low VOFF
* an off switch's gate sits at VOFF, so the switch sinks a set subthreshold current from its plate, and the
* plate settles in tens of ns against the switch's own reverse conduction. A plate left floating pumped
* itself to the junction's edge over microseconds and the ring crept 0.044 % over 1.5 us.
* VOFF: a 0.42 copy of P1 (21 uA, free of x) into 20 MSB switches: 1 uA an off MSB, 33 nA an LSB, so an
* off plate settles from above in about 10 ns; the large replica current lets VOFF take a turned-off bit's
* gate charge back in about 1.3 ns (a 2 uA replica recovered so slowly that a band read fast after a step)
XMK    VOFF  P1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16.8 l=4 ad=4.872 as=4.872 pd=34.18 ps=34.18
XMKD   VOFF  VOFF  VSS  VSS sky130_fd_pr__nfet_01v8     w=13.44 l=0.15 m=20 ad=3.898 as=3.898 pd=27.46 ps=27.46
XCK    VOFF  VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XD0 VDD VSS VOFF B0 G0 ring_drv
XD1 VDD VSS VOFF B1 G1 ring_drv
XD2 VDD VSS VOFF B2 G2 ring_drv
XD3 VDD VSS VOFF B3 G3 ring_drv
XD4 VDD VSS VOFF B4 G4 ring_drv
XD5 VDD VSS VOFF B5 G5 ring_drv
* three stages, equal buffers
XS1 VDD VSS S T N3 N1 G0 G1 G2 G3 G4 G5 ring_stage
XS2 VDD VSS S T N1 N2 G0 G1 G2 G3 G4 G5 ring_stage
XS3 VDD VSS S T N2 N3 G0 G1 G2 G3 G4 G5 ring_stage
XB1 VDD VSS N1 CK   ring_buf
XB2 VDD VSS N2 FBCK ring_buf
XB3 VDD VSS N3 DUM  ring_buf
* dummy 12 fF: between the divider's TSPC input and buf's
XCDUM DUM VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=1
* wire loads until drawn: 2 fF a net plus 1 fF a fan-out
CWIB   IB    VSS 3f
CWG    G     VSS 4f
CWP1   P1    VSS 5f
CWC    ICOMP VSS 8f
CWP    P     VSS 5f
CWS1   S1    VSS 3f
CWS2   S2    VSS 3f
CWDA   DA    VSS 3f
CWDB   DB    VSS 3f
CWEA   EA    VSS 4f
CWEB   EB    VSS 4f
CWYP   YP    VSS 4f
CWPX   PX    VSS 4f
CWX1   X1    VSS 3f
CWQ    Q     VSS 4f
CWY    Y     VSS 4f
CWX    X     VSS 4f
CWS    S     VSS 6f
CWT    T     VSS 5f
CWOFF  VOFF  VSS 8f
CWCK   CK    VSS 3f
CWFB   FBCK  VSS 3f
CWDUM  DUM   VSS 3f
.ends ring

.subckt ring_stage VDD VSS S T IN OUT B0 B1 B2 B3 B4 B5
* PMOS starver 90/0.35 low-Vt: 5x the inverter PMOS, lightly starved at x = 1
XPS  A   T   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 ad=26.1 as=26.1 pd=180.6 ps=180.6
* inverter 18/0.35 low-Vt over 6/0.3: band 0 must pass 1.03 GHz at ss_hot, x = 1
XP   OUT IN  A   VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
XN   OUT IN  B   VSS sky130_fd_pr__nfet_01v8     w=6  l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NMOS starver 30/0.3: 5x the inverter NMOS
XNS  B   S   VSS VSS sky130_fd_pr__nfet_01v8     w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* stage node wire load: 30 % of its device capacitance until drawn
CW   OUT VSS 25f
* binary MIM bank, unit 1.6 x 1 um (the kit adds 0.15 um a side): 4.2 fF
XC0  OUT K0 sky130_fd_pr__cap_mim_m3_1 w=1.6   l=1
XC1  OUT K1 sky130_fd_pr__cap_mim_m3_1 w=3.35  l=1
XC2  OUT K2 sky130_fd_pr__cap_mim_m3_1 w=6.85  l=1
XC3  OUT K3 sky130_fd_pr__cap_mim_m3_1 w=13.85 l=1
XC4  OUT K4 sky130_fd_pr__cap_mim_m3_1 w=27.85 l=1
XC5  OUT K5 sky130_fd_pr__cap_mim_m3_1 w=55.85 l=1
* switches: 0.42 um unit, binary above it (Ron C about 10 ps)
XW0  K0  B0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW1  K1  B1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW2  K2  B2  VSS VSS sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XW3  K3  B3  VSS VSS sky130_fd_pr__nfet_01v8 w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XW4  K4  B4  VSS VSS sky130_fd_pr__nfet_01v8 w=6.72  l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XW5  K5  B5  VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
* bank plates carry no wire load: a fixed capacitor there breaks the binary weights
CWA  A   VSS 3f
CWB  B   VSS 3f
.ends ring_stage

.subckt ring_buf VDD VSS IN OUT
* first inverter 1/2 um at L_min: 3 fF on the stage node
XP1 M   IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 M   IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter 2x: about 40 ps edges into 10-20 fF
XP2 OUT M  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 OUT M  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWM M   VSS 3f
.ends ring_buf

* bit driver: the switch gate swings VOFF to VDD
.subckt ring_drv VDD VSS VOFF B G
XNI NB  B  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI NB  B  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND G   NB VOFF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD G   NB VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWNB NB  VSS 3f
* G: 3 switch gates
CWG  G   VSS 5f
.ends ring_drv
