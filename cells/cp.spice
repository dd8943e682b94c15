* cp
* the code is static, so segments are switched at their gates and no switch sits in a current path.
* PG's current is a replica of the sink's, In/2, drawn by an nmos bank on the sink's gates; two
* transconductors (nmos input above ~0.6 V, pmos below ~1.1 V) add or take only the trim that
* makes the dummy node VD carry no net current, so VD sits within 40 mV of VCTRL at every code.
.subckt cp VDD VSS UP UPB DN DNB IB ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 VCTRL
* bias from IB_CP (15 uA sourced into Mnb)
XMnb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.963 l=2 ad=0.2793 as=0.2793 pd=2.506 ps=2.506 m=10   $ 9.6 fingers: 1.5625 uA a finger at 1.56 uA/um, gm/ID ~11; trimmed to the formula at code 23, tt
XMnt ntn IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.56 l=2 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 m=2   $ nmos transconductor's tail, 8 uA
XMnp pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.56 l=2 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 m=2   $ 8 uA into the pmos tail's diode
XMpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMpt ntp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2   $ pmos transconductor's tail, 8 uA
* nmos transconductor: VD up sources more into PG, so Ip falls
XMn1 nl VD ntn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ weak inversion at 4 uA: gm ~100 uS
XMn2 PG VCTRL ntn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMp3 nl nl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror load
XMp4 PG nl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos transconductor: Mp2's current comes to PG through two mirrors, Mp1's through one
XMp1 pl VD ntp VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ weak inversion at 4 uA
XMp2 pr VCTRL ntp VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMn3 pl pl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn4 PG pl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sinks Mp1's current from PG
XMn5 pr pr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn6 pm pr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp7 pm pm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp8 PG pm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sources Mp2's current into PG
* code: a bit's pmos diode and source share a gate (PG when on, VDD when off), its nmos sink and
* replica share a gate (IB when on, VSS when off). Units: sink 2/2 um, replica 1.68/8 um (1/4.76),
* pmos diode 0.93/1 um lvt and source 4.41/1 um (4.76x).
XMpd0 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99   $ the always-on unit: 1.56 uA at 0.71 uA/um
XMpm0 nup PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=2   $ 3.125 uA; Vsd,sat ~0.2 V fits 1.71 - 1.3 V
XMnm0 ndn IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2   $ 3.125 uA
XMnr0 PG IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.965 l=2 ad=0.2798 as=0.2798 pd=2.51 ps=2.51   $ replica, half a unit: 3.5 % narrower, as its drain sits higher than the sink's
XMi0a ICB0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit inverter
XMi0b ICB0 ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg0a GP0 ICB0 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate to PG: 2 um keeps the gate's RC under 2 ns
XMg0b GP0 ICP0 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg0c GP0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ off: gate to VDD
XMg0d GN0 ICP0 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gate to IB (~0.8 V): an nmos passes it
XMg0e GN0 ICB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ off: gate to VSS
XMpd1 PG GP0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99   $ 1 unit
XMpm1 nup GP0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=2
XMnm1 ndn GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMnr1 PG GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.965 l=2 ad=0.2798 as=0.2798 pd=2.51 ps=2.51
XMi1a ICB1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1b ICB1 ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1a GP1 ICB1 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1b GP1 ICP1 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1c GP1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1d GN1 ICP1 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1e GN1 ICB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd2 PG GP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=2   $ 2 units
XMpm2 nup GP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=4
XMnm2 ndn GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMnr2 PG GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.965 l=2 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 m=2
XMi2a ICB2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2b ICB2 ICP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2a GP2 ICB2 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2b GP2 ICP2 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2c GP2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2d GN2 ICP2 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2e GN2 ICB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd3 PG GP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=4   $ 4 units
XMpm3 nup GP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=8
XMnm3 ndn GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMnr3 PG GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.965 l=2 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 m=4
XMi3a ICB3 ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3b ICB3 ICP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3a GP3 ICB3 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg3b GP3 ICP3 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg3c GP3 ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3d GN3 ICP3 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3e GN3 ICB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd4 PG GP3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=8   $ 8 units
XMpm4 nup GP3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=16
XMnm4 ndn GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMnr4 PG GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.965 l=2 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 m=8
XMi4a ICB4 ICP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4b ICB4 ICP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4a GP4 ICB4 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg4b GP4 ICP4 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg4c GP4 ICP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4d GN4 ICP4 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4e GN4 ICB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd5 PG GP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=16   $ 16 units
XMpm5 nup GP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=32
XMnm5 ndn GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XMnr5 PG GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.965 l=2 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 m=16
XMi5a ICB5 ICP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi5b ICB5 ICP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5a GP5 ICB5 PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg5b GP5 ICP5 PG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg5c GP5 ICP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5d GN5 ICP5 IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg5e GN5 ICB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd6 PG GP5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=32   $ 32 units
XMpm6 nup GP5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.205 l=1 ad=0.6394 as=0.6394 pd=4.99 ps=4.99 m=64
XMnm6 ndn GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
XMnr6 PG GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.965 l=2 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 m=32
* steering switches, min L for speed; wide, so the sink and source keep their headroom at 2x
XMsu VCTRL UPB nup VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ UP on when UPB = 0
XMsud VD UP nup VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ dummy, equal size: nup keeps its voltage
XMsd VCTRL DN ndn VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ low Vt: more overdrive at VCTRL 0.95 V; wider ones load ndn and move the zero at low codes
XMsdd VD DNB ndn VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ dummy
XCd   VD VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=4   $ 10 pF: the loop's dominant pole
* wire loads until drawn: 2 fF a net plus 1 fF a fan-out
Cw1 IB VSS 24f   $ wire load until drawn
Cw2 ndn VSS 11f   $ wire load until drawn
Cw3 nup VSS 11f   $ wire load until drawn
Cw4 VD VSS 6f   $ wire load until drawn
Cw5 PG VSS 20f   $ wire load until drawn
Cw6 pb VSS 4f   $ wire load until drawn
Cw7 ntn VSS 4f   $ wire load until drawn
Cw8 ntp VSS 4f   $ wire load until drawn
Cw9 nl VSS 4f   $ wire load until drawn
Cw10 pl VSS 4f   $ wire load until drawn
Cw11 pr VSS 4f   $ wire load until drawn
Cw12 pm VSS 4f   $ wire load until drawn
Cw13 VCTRL VSS 6f   $ wire load until drawn
Cw14 ICB0 VSS 6f   $ wire load until drawn
Cw15 GP0 VSS 4f   $ wire load until drawn
Cw16 GN0 VSS 4f   $ wire load until drawn
Cw17 ICB1 VSS 6f   $ wire load until drawn
Cw18 GP1 VSS 4f   $ wire load until drawn
Cw19 GN1 VSS 4f   $ wire load until drawn
Cw20 ICB2 VSS 6f   $ wire load until drawn
Cw21 GP2 VSS 4f   $ wire load until drawn
Cw22 GN2 VSS 4f   $ wire load until drawn
Cw23 ICB3 VSS 6f   $ wire load until drawn
Cw24 GP3 VSS 4f   $ wire load until drawn
Cw25 GN3 VSS 4f   $ wire load until drawn
Cw26 ICB4 VSS 6f   $ wire load until drawn
Cw27 GP4 VSS 4f   $ wire load until drawn
Cw28 GN4 VSS 4f   $ wire load until drawn
Cw29 ICB5 VSS 6f   $ wire load until drawn
Cw30 GP5 VSS 4f   $ wire load until drawn
Cw31 GN5 VSS 4f   $ wire load until drawn
.ends cp
