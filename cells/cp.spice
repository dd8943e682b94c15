* cp: current-steering charge pump, 75 uA, with a self-replica loop that holds the dummy node at VCTRL
*
* 18 transistors, 1 MIM capacitor (10 pF), 10 wire-load capacitors.
*
* UP/UPB steer the PMOS source current (Mpm) into VCTRL or into the dummy node VD; DN/DNB steer the
* NMOS sink current (Mnm, 5 x IB) out of VCTRL or out of VD. With both off, Mpm's current flows
* through VD into Mnm, so at DC KCL at VD makes Ip = In exactly. A rail-to-rail transconductor
* (NMOS pair for high VCTRL, PMOS pair for low VCTRL) compares VD with VCTRL and steers the current
* of the PMOS diode Mpd that mirrors 7:1 into Mpm: VD is held at VCTRL (the unity-gain buffer of the
* dummy node) and the PMOS current is trimmed to equal the NMOS current at the VCTRL voltage, which
* is what matches UP to DN over 0.5-1.3 V. The only high-impedance node of the loop is VD (Cd), so the
* loop has one dominant pole; Mpd's gate node PG is the second pole.
* When both switches are off the main switches see only the small VD-VCTRL offset (<= 45 mV): little
* leakage. With UP and DN on together (lock) VD sees neither current, so the loop is undisturbed.
* Device table (tt, 27 C, Vds 0.9 V, from the kit's gm/ID sweep): nfet_01v8 L=2: gm/ID 10 at
* 2.4 uA/um; nfet_01v8_lvt L=1: gm/ID 15 at 1.5 uA/um; pfet_01v8_lvt L=1: gm/ID 10 at 0.71 uA/um,
* L=0.5: gm/ID 10 at 1.34 uA/um.
.subckt cp VDD VSS UP UPB DN DNB IB VCTRL
* --- NMOS bias line from IB_CP (15 uA sourced into Mnb) ---
XMnb  IB   IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2   $ 15 uA at 1.9 uA/um: gm/ID ~11, Vgs ~0.74 V; L=2 for output resistance and matching
XMnm  ndn  IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10  $ main sink, 5 x Mnb = 75 uA; Vdsat ~0.17 V leaves room at VCTRL = 0.5 V
XMnt  ntn  IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2   $ tail of the NMOS pair, 15 uA
XMnp  pb   IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2   $ 15 uA into the PMOS bias diode
XMpb  pb   pb  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ PMOS bias diode, 15 uA at 0.75 uA/um (gm/ID ~10)
XMpt  ntp  pb  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ tail of the PMOS pair, 15 uA
* --- rail-to-rail transconductor: VD vs VCTRL, both halves pull PG the same way ---
XMna  PG   VCTRL ntn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS half (works for VCTRL >~0.65 V): 7.5 uA at 1.5 uA/um, gm/ID ~15
XMnv  VDD  VD    ntn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ VD up -> Mna's share down -> less PG current -> Ip down
XMpa  VSS  VCTRL ntp VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS half (works for VCTRL <~1.0 V): 7.5 uA at 1.3 uA/um, gm/ID ~10
XMpv  nd2  VD    ntp VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ VD up -> Mpv's share down -> less mirrored pull on PG -> Ip down
XMnd2 nd2  nd2   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ diode for the PMOS half's current, 4 uA/um at 15 uA: low-Z node
XMnm2 PG   nd2   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1:1 copy of it into PG
* --- PMOS source, 7:1 mirror of the regulated diode current ---
XMpd  PG   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ 10.7 uA (75/7) at 0.71 uA/um: gm/ID ~10; lvt keeps PG ~1.1 V so Mna stays saturated
XMpm  nup  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=7 $ main source 75 uA; Vsd,sat ~0.2 V fits 1.71-1.3 V at VCTRL = 1.3 V
* --- steering switches (min L for speed; they act as cascodes at the range ends) ---
XMsu  VCTRL UPB nup VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ UP: on when UPB = 0; 19 uA/um when on, ~20 mV drop in triode
XMsud VD    UP  nup VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ dummy of Msu, equal size so nup keeps its voltage
XMsd  VCTRL DN  ndn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ DN: on when DN = 1; 38 uA/um when on
XMsdd VD    DNB ndn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dummy of Msd
* --- dummy-node capacitor: the loop's dominant pole, and the reservoir for lone UP or DN pulses ---
XCd   VD VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4         $ 10 pF: loop UGF ~ gm_loop (~0.8 mS) / Cd ~ 13 MHz, under PG's pole; a lone 1 ns UP pulse moves VD 7.5 mV (2.5 pF let the loop add 8 % to a lone 3 ns pulse)
* --- wire load until drawn: 2 fF a net plus 1 fF a fan-out ---
Cw1 IB    VSS 7f   $ wire load until drawn (5 gates)
Cw2 ndn   VSS 4f   $ wire load until drawn
Cw3 nup   VSS 4f   $ wire load until drawn
Cw4 VD    VSS 6f   $ wire load until drawn
Cw5 PG    VSS 5f   $ wire load until drawn
Cw6 pb    VSS 4f   $ wire load until drawn
Cw7 ntn   VSS 4f   $ wire load until drawn
Cw8 ntp   VSS 4f   $ wire load until drawn
Cw9 nd2   VSS 4f   $ wire load until drawn
Cw10 VCTRL VSS 6f  $ wire load until drawn
.ends cp
