* cp
* the code is static: segments are switched at their gates, so no switch sits in a current path.
* the pmos side is not ratioed to the nmos one: the replica loop trims it until the dummy node
* VD carries no net current, which is what matches UP to DN at the voltage of VCTRL.
.subckt cp VDD VSS UP UPB DN DNB IB ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 VCTRL
* ---- nmos bias line from IB_CP (15 uA sourced into Mnb) ----
XMnb  IB   IB  VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=4   $ 4.8 units of 2.0 um: unit 3.125 uA at 1.56 uA/um, gm/ID ~11
XMnt  ntn  IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4.03 l=2 ad=1.17 as=1.17 pd=8.64 ps=8.64 m=3   $ nmos pair's tail, 22.5 uA: one half alone feeds PG at code 47
XMnp  pb   IB  VSS VSS sky130_fd_pr__nfet_01v8 w=4.03 l=2 ad=1.17 as=1.17 pd=8.64 ps=8.64 m=2   $ 15 uA into the pmos bias diode
XMpb  pb   pb  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ 0.75 uA/um, gm/ID ~10
XMpt  ntp  pb  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 $ pmos pair's tail, 22.5 uA
* ---- rail-to-rail transconductor, VD against VCTRL: both halves pull PG the same way ----
XMna  PG   VCTRL ntn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nmos half, works above ~0.65 V; gm/ID ~15
XMnv  VDD  VD    ntn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ VD up: less PG current, Ip down
XMpa  VSS  VCTRL ntp VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos half, works below ~1.0 V; gm/ID ~10
XMpv  nd2  VD    ntp VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ VD up: less mirrored pull on PG, Ip down
XMtd  nd2  nd2   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ low-Z diode for the pmos half's current
XMtm  PG   nd2   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1:1 into PG
* ---- code: a bit's pmos diode and source share one gate (PG when on, VDD when off), its nmos
* sink's gate is IB when on, VSS when off. Units: nmos 2/2 um, pmos diode 0.63/1 um lvt and
* source 7x that, so PG's current is In/7 at every code and the loop's gain does not move. ----
XMpd0 PG   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84   $ the always-on unit: 0.45 uA at 0.71 uA/um
XMpm0 nup  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.41 l=1 ad=1.279 as=1.279 pd=9.4 ps=9.4     $ 3.125 uA; Vsd,sat ~0.2 V fits 1.71 - 1.3 V
XMnm0 ndn  IB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 3.125 uA
XMi0a ICB0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit inverter
XMi0b ICB0 ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg0a GP0 ICB0 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ gate to PG: a 2 um gate keeps its RC under 2 ns
XMg0b GP0 ICP0 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg0c GP0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ off: gate to VDD
XMg0d GN0 ICP0 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ gate to IB (~0.8 V): an nmos passes it
XMg0e GN0 ICB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ off: gate to VSS
XMpd1 PG  GP0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=1   $ 1 units
XMpm1 nup GP0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.41 l=1 ad=1.279 as=1.279 pd=9.4 ps=9.4 m=1
XMnm1 ndn GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMi1a ICB1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b ICB1 ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1a GP1 ICB1 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1b GP1 ICP1 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1c GP1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1d GN1 ICP1 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1e GN1 ICB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd2 PG  GP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=2   $ 2 units
XMpm2 nup GP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.41 l=1 ad=1.279 as=1.279 pd=9.4 ps=9.4 m=2
XMnm2 ndn GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMi2a ICB2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2b ICB2 ICP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2a GP2 ICB2 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2b GP2 ICP2 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2c GP2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2d GN2 ICP2 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2e GN2 ICB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd3 PG  GP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=4   $ 4 units
XMpm3 nup GP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.41 l=1 ad=1.279 as=1.279 pd=9.4 ps=9.4 m=4
XMnm3 ndn GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMi3a ICB3 ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3b ICB3 ICP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3a GP3 ICB3 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg3b GP3 ICP3 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg3c GP3 ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3d GN3 ICP3 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3e GN3 ICB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd4 PG  GP3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=8   $ 8 units
XMpm4 nup GP3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.41 l=1 ad=1.279 as=1.279 pd=9.4 ps=9.4 m=8
XMnm4 ndn GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XMi4a ICB4 ICP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4b ICB4 ICP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4a GP4 ICB4 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg4b GP4 ICP4 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg4c GP4 ICP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4d GN4 ICP4 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4e GN4 ICB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd5 PG  GP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=16   $ 16 units
XMpm5 nup GP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.41 l=1 ad=1.279 as=1.279 pd=9.4 ps=9.4 m=16
XMnm5 ndn GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
XMi5a ICB5 ICP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi5b ICB5 ICP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5a GP5 ICB5 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg5b GP5 ICP5 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg5c GP5 ICP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5d GN5 ICP5 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg5e GN5 ICB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd6 PG  GP5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=32   $ 32 units
XMpm6 nup GP5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.41 l=1 ad=1.279 as=1.279 pd=9.4 ps=9.4 m=32
XMnm6 ndn GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
* ---- steering switches: min L for speed; they act as cascodes at the range's ends ----
XMsu  VCTRL UPB nup VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ UP on when UPB = 0
XMsud VD    UP  nup VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ dummy, equal size: nup keeps its voltage
XMsd  VCTRL DN  ndn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ DN on when DN = 1
XMsdd VD    DNB ndn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dummy
XCd   VD VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4         $ 10 pF: the loop's dominant pole; a lone 1 ns UP pulse moves VD 7.5 mV at code 23
* ---- wire loads until drawn: 2 fF a net plus 1 fF a fan-out ----
Cw1 IB VSS 16f   $ wire load until drawn
Cw2 ndn VSS 11f   $ wire load until drawn
Cw3 nup VSS 11f   $ wire load until drawn
Cw4 VD VSS 6f   $ wire load until drawn
Cw5 PG VSS 13f   $ wire load until drawn
Cw6 pb VSS 4f   $ wire load until drawn
Cw7 ntn VSS 4f   $ wire load until drawn
Cw8 ntp VSS 4f   $ wire load until drawn
Cw9 nd2 VSS 4f   $ wire load until drawn
Cw10 VCTRL VSS 6f   $ wire load until drawn
Cw11 ICB0 VSS 6f   $ wire load until drawn
Cw12 GP0 VSS 4f   $ wire load until drawn
Cw13 GN0 VSS 3f   $ wire load until drawn
Cw14 ICB1 VSS 6f   $ wire load until drawn
Cw15 GP1 VSS 4f   $ wire load until drawn
Cw16 GN1 VSS 3f   $ wire load until drawn
Cw17 ICB2 VSS 6f   $ wire load until drawn
Cw18 GP2 VSS 4f   $ wire load until drawn
Cw19 GN2 VSS 3f   $ wire load until drawn
Cw20 ICB3 VSS 6f   $ wire load until drawn
Cw21 GP3 VSS 4f   $ wire load until drawn
Cw22 GN3 VSS 3f   $ wire load until drawn
Cw23 ICB4 VSS 6f   $ wire load until drawn
Cw24 GP4 VSS 4f   $ wire load until drawn
Cw25 GN4 VSS 3f   $ wire load until drawn
Cw26 ICB5 VSS 6f   $ wire load until drawn
Cw27 GP5 VSS 4f   $ wire load until drawn
Cw28 GN5 VSS 3f   $ wire load until drawn
.ends cp
