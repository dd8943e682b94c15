* dtc: switched-load digital-to-time converter on the divider output (9 bits, D0 = LSB).
*
* IN rising -> node X falls through a poly resistor -> three restoring inverters -> OUT rising.
* The falling ramp on X is loaded by NMOS gate capacitors (gate = X) whose source/drain "line" is
* driven low (load on, channel inverted over the whole swing 1.8 V -> VDD/2) or held at VDD (load
* off, channel empty, only depletion and overlap charge) by a driver inverter per bank.
*   delay(D) = t0 + R*(C0 + D*dC)*ln(VDD/Vth) : with every bank built of identical units the time
*   scales with the total charge, so the delay is linear in D whatever the shape of I(V) or C(V).
* Why these choices:
*   - poly R sets the ramp (corner spread 1.34 ss_hot/ff_cold) and the gate-oxide load barely
*     moves over corners (+-1.5 %), so range(ss_hot)/range(ff_cold) = 1.22 (measured): range >= 1.5 ns
*     at ff_cold with LSB <= 5 ps at ss_hot (needs < 1.70);
*   - a falling ramp: the restoring threshold Vth/VDD is higher at ss_hot (0.51) than at ff_cold
*     (0.47), and ln(VDD/Vth) shrinks with it, taking another 11 % off the corner ratio;
*   - the load's charge returns through its line driver; driver R x unit C (tau_s) lags the load
*     behind X; drivers are scaled 1:1 with the units (one 0.42/2.0 NMOS per unit) and their lag
*     is set to cancel the restoring inverter's bow (see the driver section).
*   - bits D8..D6 are decoded into seven equal 64-unit banks (thermometer) by transmission-gate
*     multiplexers; D5..D0 drive binary banks of 32..1 units.
* Unit load: NMOS W 0.42 L 0.8: 2.74 fF on, 0.64 fF off (depletion + overlaps) at 1.35 V, within
* 1.5 % over the three corners (.ac sweep of the kit device).
* Devices: 71 MOSFETs (13 loads, 13 line drivers = 26, decoder 24, ramp 2, restoring 6) and 1 poly
* resistor. Wire loads (explicit capacitors) until drawn by layout/dtc.py.
* Timing: D may change while IN is high or low, but only once X has left the ramp
* (>= 3.0 ns after IN rises at ss_hot); the architecture changes D >= 4 ns after DIVOUT rises.
* Measured (benches/dtc.py): range 1.60 / 1.82 / 1.96 ns, LSB 3.14 / 3.57 / 3.83 ps, INL 4.2 / 4.1 /
* 4.6 ps (a smooth bow, first harmonic ~2 ps), longest delay 2.27 / 2.63 / 2.90 ns at ff_cold / tt /
* ss_hot; 0.12-0.27 mW at 50 MHz.
.subckt dtc VDD VSS IN D0 D1 D2 D3 D4 D5 D6 D7 D8 OUT

* ---- ramp stage: precharge PMOS, discharge NMOS + poly resistor ----
* PMOS 5 um: 0.75 kOhm x 1.43 pF (code 511) -> X back at VDD within 10 tau = 11 ns of IN falling
XMP0 X IN VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS 6 um: ~0.14 kOhm in triode, 6 % of the ramp resistance (keeps the MOS corner spread out)
XMN0 XR IN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ramp resistor: high_po 0.69 x 3.75 um = 2.29 kOhm tt (471 Ohm/um + 526 Ohm ends):
* range = R*511*dC*ln(VDD/Vth) ~ 2.1k*1.07p*0.7 ~ 1.6 ns at ff_cold (corner ratio 1.2 to ss_hot)
XR0 X XR VSS sky130_fd_pr__res_high_po_0p69 l=3.75

* ---- restoring inverters, skewed for the edge that matters (X falling, OUT rising) ----
* A slow input makes an inverter's delay grow sub-linearly with the ramp time (its output charge
* Q grows as the cube of the overdrive: extra delay ~ tau^(2/3) (Q/K)^(1/3)), which bends the
* transfer into a concave bow (15 ps at tt with a 2/0.42 um inv1). A strong inv1 into a minimum
* load shrinks Q/K by 25 (bow / 2); the rest is cancelled by the drivers' lag (see below).
* inv1 Wp/Wn = 4.8: trips at ~0.58 VDD, early in X's ramp; 12 um: K large; its gate (25 fF) is
* part of the fixed load of X
XMP1 Y1 X VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 Y1 X VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* inv2 minimum, NMOS-strong (Y1 rising): the smallest Q on Y1; inv3 PMOS-strong (OUT rising)
* into the PFD's FB (~5 fF + wire)
XMP2 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=2.18 ps=2.18
XMP3 OUT Y2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN3 OUT Y2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08

* ---- switched loads: unit = NMOS W 0.42 L 0.8, gate on X, source/drain on the bank's line ----
* 2.74 fF on, 0.64 fF off: off/dC 0.30 (0.5 x 0.4 gave 0.40 and a 1.4 ns base delay at ss_hot);
* channel 1.9 squares: distributed R*C/12 ~ 1.5 ps at ss_hot; m = units in the bank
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

* ---- line drivers: one NMOS 0.42/2.0 per unit, so that every bank has the same lag ----
*   The on-loads' charge returns through the driver: R_unit x 2.74 fF (tau_s ~ 40 ps tt) lets
*   the loads lag X, which takes delay off in proportion to C_on/C_total: a convex term that
*   cancels most of the restorer's concave bow (10-point INL at tt: 8.4 ps with 1.0/0.15
*   drivers, 4.6 ps with 0.42/2.0; 0.42/3.0 over-corrects at ss_hot). Both terms scale with
*   the NMOS strength over corners.
*   PMOS pull-up 0.42 um per unit: the off-loads' overlap charge also returns through the line, so
*   its lag must be the same for every bank (0.42 um per 16 units left the small LSB lines
*   stiffer than the banks: +2.2 ps DNL at code 63->64 at ss_hot).
XDN0 L0 D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP0 L0 D0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN1 L1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP1 L1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN2 L2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP2 L2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN3 L3 D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP3 L3 D3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN4 L4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP4 L4 D4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN5 L5 D5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP5 L5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN6 M1 T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP6 M1 T1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN7 M2 T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP7 M2 T2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN8 M3 T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP8 M3 T3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN9 M4 D8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP9 M4 D8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN10 M5 T5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP10 M5 T5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN11 M6 T6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP11 M6 T6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN12 M7 T7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP12 M7 T7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- thermometer decoder of D8..D6 (Tk = 1 when 4*D8 + 2*D7 + D6 >= k; T4 is D8 itself) ----
* transmission-gate multiplexers (1/2 um: ~0.7 kOhm): static; each T node carries a bank driver's
* gate (64 x 0.84 um^2 ~ 0.45 pF): two TGs in a chain settle in ~2 ns, D settles >= 10 ns ahead
*   T2 = D7 ? 1 : D8    T6 = D7 ? D8 : 0
*   T1 = D6 ? 1 : T2    T3 = D6 ? T2 : D8    T5 = D6 ? D8 : T6    T7 = D6 ? T6 : 0
XIP6 D6B D6 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN6 D6B D6 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP7 D7B D7 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN7 D7B D7 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* T2
XT2P T2 D7B VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2GN T2 D7B D8 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2GP T2 D7 D8 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* T6
XT6GN T6 D7 D8 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6GP T6 D7B D8 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6N T6 D7B VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* T1
XT1P T1 D6B VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1GN T1 D6B T2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1GP T1 D6 T2 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* T7
XT7GN T7 D6 T6 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7GP T7 D6B T6 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7N T7 D6B VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* T3
XT3AN T3 D6 T2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3AP T3 D6B T2 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3BN T3 D6B D8 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3BP T3 D6 D8 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* T5
XT5AN T5 D6 D8 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5AP T5 D6B D8 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5BN T5 D6B T6 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5BP T5 D6 T6 VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- wire loads until drawn: 2 fF a net + 1 fF a fan-out ----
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
CWT2 T2 VSS 5f
CWT3 T3 VSS 3f
CWT5 T5 VSS 3f
CWT6 T6 VSS 5f
CWT7 T7 VSS 3f
CWD6B D6B VSS 9f
CWD7B D7B VSS 5f
.ends dtc
