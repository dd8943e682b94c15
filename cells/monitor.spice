* monitor: supply-noise compensation by a replica delay line timed against REF (kanto-clock)
*
* Ports: VDD VSS REF IB BYP IREP ICOMP
*   REF    50 MHz reference, CMOS levels, duty k = 45-55 %.
*   IB     NMOS diode input; the bias cell sources IB_MON (50 uA) into it. The line is starved from
*          this current only, never from VCTRL or ICOMP.
*   BYP    1: the window stays shut and HOLD is tied to VRS: zero error, ICOMP = the pair's own offset.
*   IREP   PMOS diode: the ring sinks a 1:1 copy of its IB + V-I here; it becomes the V-I's tail.
*   ICOMP  signed output current into the ring's summing diode (near 1.1 V): positive (sourced) when
*          the line is slower than kT, which speeds the ring.
*
* Operation. REF's rising edge launches a 12-stage line of replicas of the ring's stage (same devices
* at half width and half current, the same lengths and bias chain, each loaded with a 230 fF MIM), so
* its delay t_d (9.87 ns at tt) moves with process, temperature and supply as the ring's stage does.
* Tap L6 (t_d/2 after each REF edge) opens a window AM that holds both REF's falling edge (kT) and the
* line's output edge A (t_d). Inside it a current I_INT = 50 uA charges CINT while REF has fallen and A
* has not risen (line slow) and discharges it while A has risen and REF has not fallen (line fast).
* Cycle (REF rises at 0):   0 .. t_d/2     INT reset to VR
*                       t_d/2 .. 2t_d/3    VRS samples INT (the reset level with the reset's and the
*                                          window's turn-on kicks: correlated double sampling)
*                         kT .. t_d        INT integrates I_INT (t_d - kT)
*                 kT + t_d/2 .. T          HOLD samples INT (ripple-free: HOLD moves once a cycle)
* so HOLD - VRS = I_INT (t_d - kT)/CINT, whatever the reset level, the divider's drift or the
* switches' charge at the reset's end; an NMOS pair with tail IREP turns it into
*   ICOMP = IREP (gm/ID)/2 (HOLD - VRS) = IREP g (t_d - kT)/kT,  g = (gm/ID)/2 I_INT kT/CINT = 3.3.
* g: the ring's frequency follows its mirror current with d ln f / d ln I = 0.27-0.3 (measured), and the
* line's delay moves with supply as the ring's period does, so cancelling the ring's supply sensitivity
* needs g = 1/0.3 = 3.3 (3.0-3.7 over the ring's slope); the monitor's noise in the output is set by the
* frequency gain 0.3 g = 1, as the architecture's budget assumes.
* Measured (monitor alone, IB 50 uA, IREP 55 uA, ICOMP held at 1.1 V; REF's duty moves kT):
*   tt      t_d 9.87 ns; zero error -0.014; +9.6 % -> +0.287, -10.3 % -> -0.373: g 3.15 / 3.5; BYP +0.017
*   ff_cold t_d 7.49 ns; zero error (duty 37.5 %) +0.020; -10.8 % -> -0.474: g 4.6
*   ss_hot  t_d 13.44 ns; zero error needs duty 67 %, where the window outlasts the period (no figure)
*   At REF duty 50 % the line is -25 % (ff_cold) and +34 % (ss_hot) off kT: ICOMP/IREP -0.68 and +0.58,
*   near the pair's limits, so at those corners the correction is mostly static and its gain for supply
*   changes falls to g 1.1 (ss_hot, measured between +22 % and +34 %): an open problem, see docs/failures.md.
*
* Device count: bias chain 7; line 12 x (4 + 1 MIM) = 60; window NAND 4; 8 inverters 16 and the REF
*   trim MIM 1; integrator bias 6, charge and discharge paths 8, CINT 1; reset 2; HOLD sample 3 + CHOLD;
*   VRS sample 3 + bypass switch + CVRS; VR divider 2 + 1 MIM; V-I 8. Total 125 devices (first cut 131),
*   plus 42 wire-load capacitors.
* Nodes a whole-loop deck should .ic (the operating point leaves INT, HOLD and VRS floating near 1.58 V):
*   XMON.INT, XMON.HOLD, XMON.VRS and XMON.VR, at their settled levels (model/loop.py settles them once a
*   corner in a 1.2 us run of ring, monitor and bias and carries them from run to run).

.subckt monitor VDD VSS REF IB BYP IREP ICOMP
* ---- line bias: the ring's chain without the V-I, from IB only ----
* IB input diode 8/1: as the ring's XMIB, 50 uA at Vgs 0.8 V
XMB    IB   IB   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy into the PMOS diode (as the ring's XMIBC)
XMBC   P    IB   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS diode and copy as the ring's XMPD/XMPS (low-Vt 10/0.5)
XMPD   P    P    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPS   S    P    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* summing diode and T-branch as the ring's XMNS/XMNS2/XMPT: same densities, so each half-width stage
* carries half the ring stage's current
XMNS   S    S    VSS VSS sky130_fd_pr__nfet_01v8     w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMNS2  T    S    VSS VSS sky130_fd_pr__nfet_01v8     w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPT   T    T    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.609 as=0.609 pd=4.78 ps=4.78
* ---- the line: 12 replicas, launched by REF (even taps follow REF, odd taps are inverted) ----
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
* ---- logic levels (minimum inverters and NAND, L = 0.15 um) ----
* AMB = NAND(L6, BYPB), AM = not AMB: the window; BYP = 1 holds it shut (AM = 0)
XNAP1 AMB  L6   VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAP2 AMB  BYPB VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAN1 AMB  L6   NAX  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAN2 NAX  BYPB VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2 VDD VSS AMB  AM   monitor_inv
* A = L12 through two inverters; REFD = REF through two inverters, so both compared edges pass the same gates
XIO1 VDD VSS L12  AOB  monitor_inv
XIO2 VDD VSS AOB  A    monitor_inv
XIR  VDD VSS REF  REFB monitor_inv
XIR2 VDD VSS REFB REFD monitor_inv
* REF trim, 90 fF MIM (6.25 x 6.25 um) on REFB: delays REFD by 0.2 ns, the lead that A's slow input ramp and the
* charge path's source nodes otherwise give the charging side (+26 mV on INT, ICOMP/IREP +0.18 at zero error
* without it; 60 fF left +0.054, 90 fF +0.002 at tt with the tap-9 VRS sample, -0.014 with the final tap 8)
XCRB REFB VSS sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
* L8D = L8 (low from REF's rise to 2t_d/3), L8B = not L8: the VRS sample's gate and its dummy's. Tap 8 ends
* the VRS sample before the charge can start for t_d up to 1.5 kT (ss_hot sits at 1.34 kT); tap 9 (3t_d/4,
* the first try) let the sample see the charge at ss_hot (ICOMP of the wrong sign), tap 7 left too short a
* sample (0.6 ns) for VRS to follow the reset level
XI91 VDD VSS L8   L8B  monitor_inv
XI92 VDD VSS L8B  L8D  monitor_inv
* BYPB = not BYP
XIB  VDD VSS BYP  BYPB monitor_inv
* ---- integrator current bias from IB: I_INT = 50 uA each way ----
* NMOS copy of IB into the low-Vt PMOS diode XMPB, whose source sits one always-on switch (XMPBS, the
* series resistance of the charge path's three 2/0.15 switches at twice the current) below VDD, as XMPI's
* source sits below VDD when the path is on; XMPC copies it into the NMOS diode XMND, which sits likewise on
* XMNBS (the discharge path's three 1/0.15 switches in one). Without these replicas the paths' switch drops
* cut the charging current to about 30 uA and left the gain one-sided (charge 0.5x, discharge 0.8x).
XMBP   PB   IB   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB   PB   PB   PBS VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPBS  PBS  VSS  VDD VDD sky130_fd_pr__pfet_01v8     w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMPC   NB   PB   PBS VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMND   NB   NB   NBS VSS sky130_fd_pr__nfet_01v8     w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNBS  NBS  VDD  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* charge while (AM and not REFD and not A): line slower than kT. Switches on the supply side, the current
* source next to INT; switches 2/0.15 (PMOS) and 1/0.15 (NMOS): about 40 and 20 mV each at 50 uA
XSP1   PI2  REFD VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2   PI3  A    PI2 VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3   PI   AMB  PI3 VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI   INT  PB   PI  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* discharge while (AM and REFD and A): line faster than kT
XMNI   INT  NB   NI  VSS sky130_fd_pr__nfet_01v8     w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN3   NI   AM   NI3 VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2   NI3  A    NI2 VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1   NI2  REFD VSS VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CINT 0.45 pF (14.2 x 14.2 um): 50 uA x 10 ns / 0.45 pF = 1.1 V per unit of error, so g = 3.1/V x 1.1 V = 3.4
* (measured 3.3); 10 % error is 110 mV, inside the pair's linear range
XCINT  INT  VSS sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
* reset INT to VR while REF high and AM low (0 to t_d/2): low-Vt PMOS 10/0.35 in series (an NMOS at
* Vgs = VDD - VR = 0.7 V was off: first cut failure), gates REFB and AM: tau 0.4 ns on 0.45 pF
XRS1   INT  REFB RS  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRS2   RS   AM   VR  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sample INT onto HOLD while REF low and AM low (t_d/2 after REF falls, to REF's rise): gates REFD and AM
XSA1   INT  REFD SA  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2   SA   AM   HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummy on HOLD driven by AMB: cancels XSA2's gate kick at each AM edge (15 mV on HOLD without it)
XSAD   HOLD AMB  HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CHOLD 160 fF (8.5 x 8.5 um): CINT/CHOLD = 2.8, 74 % of a step a cycle
XCHOLD HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* sample INT onto VRS while AM high and L8 not yet risen (t_d/2 to 2t_d/3): the reset level, after the
* reset switches' and the window's turn-on kicks; the same switches, dummy and cap as the HOLD sample, so
* their own kicks cancel in HOLD - VRS
XSR1   INT  AMB  SR  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR2   SR   L8D  VRS VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSRD   VRS  L8B  VRS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bypass: HOLD tied to VRS (low-Vt PMOS, Vsg 1.1-1.6 V: an NMOS here was off once the floating nodes sat
* high, and BYP gave ICOMP/IREP = -0.84)
XBYS   HOLD BYPB VRS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVRS  VRS  VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* ---- VR = 0.6 VDD: 77 k / 116 k high-poly divider (9.3 uA at tt), 2 pF MIM; the reset's charge pulls it
*      55 mV below its DC level (tt: 1.025 V settled), which no longer matters: only HOLD - VRS reaches
*      the pair; it settles over about a microsecond, so whole-loop decks start it settled (.ic).
*      High poly, not xhigh: the xhigh model's voltage-dependent body gave an operating point with VR at
*      -2.5e9 V at ss_hot that the transient kept (docs/failures.md), as it once did in the bias cell ----
XRT    VDD  VR   VSS sky130_fd_pr__res_high_po_0p35 l=77
XRB    VR   VSS  VSS sky130_fd_pr__res_high_po_0p35 l=116
XCVR   VR   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* ---- V-I: NMOS pair, tail = IREP ----
* IREP diode: low-Vt 10/0.5 as the ring's XMPD, so the ring's IREP copies see the Vds of their originals
XMR    IREP IREP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRC   TD   IREP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTD   TD   TD   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT    TL   TD   VSS VSS sky130_fd_pr__nfet_01v8     w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair: low-Vt 1.5/0.5, 28 uA each = 19 uA/um, gm/ID 6 (Vgs 0.8 V; at 10/0.5 it sat at gm/ID 15 and
* saturated at 30 mV): linear to about +-0.15 V; the tail near 0.35 V keeps XMT saturated
XM1    D1   HOLD TL  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2    ICOMP VRS TL  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* load: low-Vt PMOS diode on the HOLD side, copied into ICOMP: ICOMP = I(XM1) - I(XM2)
XML    D1   D1   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLC   ICOMP D1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- wire loads until drawn: 2 fF a net plus 1 fF a fan-out ----
CWS   S    VSS 19f
CWT   T    VSS 19f
CWAM  AM   VSS 3f
CWAMB AMB  VSS 6f
CWA   A    VSS 4f
CWRB  REFB VSS 3f
CWRD  REFD VSS 5f
CWL8B L8B  VSS 3f
CWL8D L8D  VSS 3f
CWI   INT  VSS 6f
CWH   HOLD VSS 4f
CWVRS VRS  VSS 4f
CWSR  SR   VSS 3f
CWO   ICOMP VSS 3f
CWBB  BYPB VSS 3f
CWNX  NAX  VSS 2f
CWP   P    VSS 4f
CWPB  PB   VSS 4f
CWPBS PBS  VSS 3f
CWNB  NB   VSS 3f
CWNBS NBS  VSS 3f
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
* loaded so that 12 of them make t_d = T_ref/2 at tt (9.87 ns measured).
.subckt monitor_stage VDD VSS S T IN OUT
* as ring_stage XPS/XP/XN/XNS at half width
XPS  A   T   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
XP   OUT IN  A   VDD sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN   OUT IN  B   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS  B   S   VSS VSS sky130_fd_pr__nfet_01v8     w=6  l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load: 230 fF MIM (10.1 x 10.1 um): 12 stages of 0.82 ns; the first cut's 16 stages of 160 fF cost 20 devices
* more for the same t_d (fewer, more heavily loaded replicas, as the architecture allows)
XCL  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
* stage node wire load: 30 % of its device capacitance (as the ring's stage nodes) until drawn
CW   OUT VSS 8f
* internal nets (starver drains) until drawn
CWA  A   VSS 3f
CWB  B   VSS 3f
.ends monitor_stage

* Minimum inverter for the window logic.
.subckt monitor_inv VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends monitor_inv
