* lf: passive second-order loop filter, R1 = 17 kOhm poly in series with C1 = 47 pF MIM, C2 = 3.6 pF MIM
*
* 6 transistors, 1 poly resistor, 2 MIM capacitors, 4 wire-load capacitors.
*
* Loop (architecture): Icp 75 uA, Kvco ~68 MHz/V, N ~18 -> zero 1/(2 pi R1 C1) = 0.20 MHz, pole
* (C1+C2)/(2 pi R1 C1 C2) = 2.8 MHz around f_c ~0.7 MHz (PM ~60 deg).
* PRE = 1 ties VCTRL and the R1-C1 node nc1 to VREF through two transmission gates (band search runs
* at VREF, and TRACK starts from it). Each gate is ~1.3 kOhm at mid-rail (ss_hot), small against the
* 20-50 kOhm of VREF's source, so C1's precharge time is set by VREF's source:
* tau = (Rsrc + R_TG) * (C1 + C2) ~ 1.1 us at 20 kOhm, 2.6 us at 50 kOhm: C1 within 10 mV of VREF
* 5.0 us after PRE at 20 kOhm, 11.9 us at 50 kOhm (tt, benches/pump.py) - not the 2 us first asked.
* L = 0.5 um in the gates keeps their off leakage (|Vds| <= 0.4 V at 105 C) well under the pump's.
* nc1 is the node a whole-loop deck .ic's (xlf.nc1), with VCTRL.
.subckt lf VDD VSS VCTRL VREF PRE
XR1  VCTRL nc1 VSS sky130_fd_pr__res_high_po_0p35 l=16      $ 17.0 kOhm: 325 Ohm/sq body plus heads (measured 16.9 k at tt)
XC1  nc1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=26      $ 26 x 1.81 pF = 47.1 pF (2 fF/um2, 30.15 um effective side)
XC2  VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2     $ 2 x 1.81 pF = 3.6 pF
* PRE inverter (gates of the transmission gates' PMOS)
XMip PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ drives 4 um of TG gate; speed irrelevant (PRE is slow)
XMin PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $
* transmission gate VREF <-> VCTRL
XMtn1 VCTRL PRE  VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with Mtp1 ~1.3 kOhm at 0.9 V (ss_hot)
XMtp1 VCTRL PREB VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet is ~3x weaker per um: 2x W
* transmission gate VREF <-> nc1 (C1 charged directly, not through R1)
XMtn2 nc1 PRE  VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as Mtn1
XMtp2 nc1 PREB VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as Mtp1
* --- wire load until drawn: 2 fF a net plus 1 fF a fan-out ---
Cw1 PREB  VSS 4f   $ wire load until drawn
Cw2 nc1   VSS 4f   $ wire load until drawn
Cw3 VCTRL VSS 4f   $ wire load until drawn
Cw4 VREF  VSS 6f   $ wire load until drawn
.ends lf
