* monitor: supply-noise compensation by a replica delay line timed against REF (kanto-clock)
*
* Ports: VDD VSS REF IB BYP IREP ICOMP
*   REF    50 MHz reference, CMOS levels, duty k = 45-55 %.
*   IB     NMOS diode input; the bias cell sources IB_MON (50 uA) into it. The line is starved from
*          this current only, never from VCTRL or ICOMP.
*   BYP    1: the window stays shut, HOLD = VR, zero error, ICOMP = 0 (the pair's own offset only).
*   IREP   PMOS diode: the ring sinks a 1:1 copy of its IB + V-I here; it becomes the V-I's tail.
*   ICOMP  signed output current into the ring's summing diode (near 1.1 V): positive (sourced) when
*          the line is slower than kT, which speeds the ring.
*
* Operation. REF's rising edge launches a 16-stage line of replicas of the ring's stage (same
* devices at half width and half current, the same lengths, the same bias chain), so its delay t_d
* moves with process, temperature and supply as the ring's stage delay does. Its mid tap AM (8
* stages, t_d/2 after each REF edge) opens a window that holds both REF's falling edge (kT) and the
* line's output edge A (t_d). Inside the window a current I_INT charges CINT while REF has fallen
* and A has not risen (line slow), and discharges it while A has risen and REF has not fallen
* (line fast): V(INT) - VR = I_INT (t_d - kT) / CINT. After the window (REF low, AM low) INT is
* shared onto HOLD (CINT/CHOLD = 10: 91 % of a step a cycle, ripple-free: HOLD moves once a cycle,
* while REF is low, and is still between edges); from REF's rising edge until AM rises INT is reset
* to VR. An NMOS pair with tail IREP turns HOLD - VR into
*   ICOMP = IREP (gm/ID)/2 (HOLD - VR) = IREP g (t_d - kT)/kT,  g = (gm/ID)/2 I_INT kT / CINT.
*
* Device count: bias chain 7; line 16 x (4 + 1 MIM) = 80; inverters 10 and the window NAND 4;
*   integrator 8 + current-source bias 3; reset/sample switches 4 + dummy 1; CINT, CHOLD 2;
*   VR divider 2 + 1 MIM, VRF filter 2; V-I 8. Total 131 devices, plus 74 wire-load capacitors.

.subckt monitor VDD VSS REF IB BYP IREP ICOMP
* ---- line bias: the ring's chain without the V-I, from IB only ----
* IB input diode 8/1: as the ring's XMIB, 50 uA at Vgs 0.8 V
XMB    IB   IB   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1
* 1:1 copy into the PMOS diode (as the ring's XMIBC)
XMBC   P    IB   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1
* PMOS diode and copy as the ring's XMPD/XMPS (low-Vt 10/0.5)
XMPD   P    P    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5
XMPS   S    P    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5
* summing diode and T-branch as the ring's XMNS/XMNS2/XMPT: same densities, so each half-width stage
* carries half the ring stage's current
XMNS   S    S    VSS VSS sky130_fd_pr__nfet_01v8     w=0.7 l=0.3
XMNS2  T    S    VSS VSS sky130_fd_pr__nfet_01v8     w=0.7 l=0.3
XMPT   T    T    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35
* ---- the line: 16 replicas, launched by REF ----
XL1  VDD VSS S T REF L1  monitor_stage
XL2  VDD VSS S T L1  L2  monitor_stage
XL3  VDD VSS S T L2  L3  monitor_stage
XL4  VDD VSS S T L3  L4  monitor_stage
XL5  VDD VSS S T L4  L5  monitor_stage
XL6  VDD VSS S T L5  L6  monitor_stage
XL7  VDD VSS S T L6  L7  monitor_stage
XL8  VDD VSS S T L7  L8  monitor_stage
XL9  VDD VSS S T L8  L9  monitor_stage
XL10 VDD VSS S T L9  L10 monitor_stage
XL11 VDD VSS S T L10 L11 monitor_stage
XL12 VDD VSS S T L11 L12 monitor_stage
XL13 VDD VSS S T L12 L13 monitor_stage
XL14 VDD VSS S T L13 L14 monitor_stage
XL15 VDD VSS S T L14 L15 monitor_stage
XL16 VDD VSS S T L15 L16 monitor_stage
* ---- clean logic levels for the window and the comparison (minimum inverters, L = 0.15 um) ----
* AMB = not AM (tap 8), AM = buffered tap, A = buffered output, REFB = not REF
* AMB = NAND(L8, BYPB): BYP = 1 holds the window shut (AM = 0), so INT is only reset to VR and
* sampled: HOLD = VR, zero error. (A low-Vt PMOS from HOLD to VR, the first cut's bypass, stopped
* the transient: time step too small at its body node.)
XNAP1 AMB  L8   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15
XNAP2 AMB  BYPB VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15
XNAN1 AMB  L8   NAX  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15
XNAN2 NAX  BYPB VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15
XIA2 VDD VSS AMB  AM   monitor_inv
XIO1 VDD VSS L16  AOB  monitor_inv
XIO2 VDD VSS AOB  A    monitor_inv
XIR  VDD VSS REF  REFB monitor_inv
* ---- integrator current bias from IB: I_INT = 50 uA ----
* NMOS source XMNI (below) 8/1 = 1:1 copy of IB
* PMOS source XMPI (below): NMOS copy into a low-Vt PMOS diode, mirrored 1:1
XMBP   PB   IB   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1
XMPB   PB   PB   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5
* charge while (AM and not REF and not A): line slower than kT. The switches sit on the supply side
* and the current sources next to INT, so the switched nodes' charge does not reach INT (with the
* switches next to INT the first cut held a 28 mV offset, 5 % of error). Switches 2/0.15 and 1/0.15.
XSP1   PI2  REF  VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15
XSP2   PI3  A    PI2 VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15
XSP3   PI   AMB  PI3 VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15
XMPI   INT  PB   PI  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5
* discharge while (AM and REF and A): line faster than kT
XMNI   INT  IB   NI  VSS sky130_fd_pr__nfet_01v8     w=8   l=1
XSN3   NI   AM   NI3 VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15
XSN2   NI3  A    NI2 VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15
XSN1   NI2  REF  VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15
* CINT 1 pF (21.2 x 21.2 um): 50 uA x 1 ns = 50 mV at 10 % error, inside the pair's linear range
XCINT  INT  VSS sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
* reset INT to VR while REF high and AM low (0 to t_d/2): low-Vt PMOS 4/0.35 in series (an NMOS at
* Vgs = VDD - VR = 0.7 V was off: first cut failure), gates REFB and AM, 10/0.35: tau 0.8 ns (4/0.35 left
* 20 % of the previous error after 5 ns)
XRS1   INT  REFB RS  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35
XRS2   RS   AM   VR  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35
* sample INT onto HOLD while REF low and AM low (t_d/2 after REF falls, to REF's rise): gates REF and AM
XSA1   INT  REF  SA  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35
XSA2   SA   AM   HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
* half-size dummy on HOLD driven by AMB: cancels XSA2's gate kick at each AM edge (15 mV on HOLD without it)
XSAD   HOLD AMB  HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* CHOLD 150 fF (8.5 x 8.5 um) plus the pair's gate: CINT/CHOLD = 6 (86 % of a step a cycle)
XCHOLD HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* BYP: not BYP for the window's NAND
XIB  VDD VSS BYP  BYPB monitor_inv
* ---- VR = 0.6 VDD: 80 k / 120 k xhigh-poly divider (9 uA), 2 pF MIM against the switches' kicks ----
XRT    VDD  VR   VSS sky130_fd_pr__res_xhigh_po_0p35 l=14
XRB    VR   VSS  VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XCVR   VR   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* ---- V-I: NMOS pair, tail = IREP ----
* IREP diode: low-Vt 10/0.5 as the ring's XMPD, so the ring's IREP copies see the Vds of their originals
XMR    IREP IREP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5
XMRC   TD   IREP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5
XMTD   TD   TD   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1
XMT    TL   TD   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1
* pair: low-Vt 1.5/0.5, 28 uA each = 19 uA/um, gm/ID 6 (Vgs 0.8 V; at 10/0.5 it sat at gm/ID 15 and
* saturated at 30 mV): linear to about +-0.15 V; the tail at 0.35 V keeps XMT saturated
XM1    D1   HOLD TL  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5
XM2    ICOMP VRF TL  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5
* the pair's reference VRF = VR through 100 kOhm and 0.5 pF (tau 50 ns): the reset's charge kicks on VR
* do not reach ICOMP within the cycle
XRF    VR   VRF  VSS sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XCRF   VRF  VSS  sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* load: low-Vt PMOS diode on the HOLD side, copied into ICOMP: ICOMP = I(XM1) - I(XM2)
XML    D1   D1   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5
XMLC   ICOMP D1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5
* ---- wire loads until drawn: 2 fF a net plus 1 fF a fan-out ----
CWS   S    VSS 19f
CWT   T    VSS 19f
CWAM  AM   VSS 3f
CWAMB AMB  VSS 6f
CWA   A    VSS 4f
CWRB  REFB VSS 3f
CWI   INT  VSS 6f
CWH   HOLD VSS 4f
CWO   ICOMP VSS 3f
CWBB  BYPB VSS 3f
CWNX  NAX  VSS 2f
CWP   P    VSS 4f
CWPB  PB   VSS 4f
CWPI  PI   VSS 3f
CWPI2 PI2  VSS 3f
CWPI3 PI3  VSS 3f
CWNI  NI   VSS 3f
CWNI2 NI2  VSS 3f
CWNI3 NI3  VSS 3f
CWRS  RS   VSS 3f
CWSA  SA   VSS 3f
CWAO  AOB  VSS 3f
CWD1  D1   VSS 4f
CWTL  TL   VSS 4f
CWTD  TD   VSS 4f
CWVR  VR   VSS 5f
.ends monitor

* One replica of the ring's stage at half width (half the current, same current density and lengths),
* loaded so that 16 of them make t_d = T_ref/2 = 10 ns at tt.
.subckt monitor_stage VDD VSS S T IN OUT
* as ring_stage XPS/XP/XN/XNS at half width
XPS  A   T   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35
XP   OUT IN  A   VDD sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35
XN   OUT IN  B   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.3
XNS  B   S   VSS VSS sky130_fd_pr__nfet_01v8     w=6  l=0.3
* load: 150 fF MIM (8.5 x 8.5 um): with the wire load below, about 3.4x the half-width mid-band ring load
XCL  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* stage node wire load: 30 % of its device capacitance (as the ring's stage nodes) until drawn
CW   OUT VSS 8f
* internal nets (starver drains) until drawn
CWA  A   VSS 3f
CWB  B   VSS 3f
.ends monitor_stage

* Minimum inverter for the window logic.
.subckt monitor_inv VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends monitor_inv
