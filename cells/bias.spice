* bias
* resistors that carry DC are high poly: the kit's xhigh poly model has a voltage term that let an
* operating point settle at -9.5 kV on a degeneration node.
.subckt bias VDD VSS EN FAST IB_CP IB_RING IB_MON VREF VREFH VWHI VWLO

* enable inverter
XIN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum inverter: drives 4 small gates (~ 6 fF)
XIP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 2.4x wider PMOS for even edges (delay table)

* constant-gm core: 10 uA a branch at tt
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58           $ 10 uA at gm/ID 12 (nfet L=2 table: ID/W 1.7 uA/um, Vgs 0.71 V)
XMN2 VBP N1 NS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4       $ K = 4 copies of MN1; Vds 0.24 V > Vdsat 0.11 V at ss_hot
XRS NS VSS VSS sky130_fd_pr__res_high_po_0p35 L=6.3            $ 7.2 kOhm: 10 uA by simulation (MN1 in moderate inversion, so RS < 1/gm)
XMP1 N1 VBP SP1 VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2      $ 2 units = 10 uA into MN1
XMP2 VBP VBP SP2 VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2     $ 2 units = 10 uA: the mirror's diode
XD1 VDD SP1 VSS sky130_fd_pr__res_high_po_0p69 L=41.3          $ 20 kOhm = 40 kOhm / 2 units: 0.2 V degeneration
XD2 VDD SP2 VSS sky130_fd_pr__res_high_po_0p69 L=41.3          $ as XD1

* start-up: while N1 sits low, SU is high and MS1 pulls VBP down until current flows
XMS3 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ weak pull-up, 1.4 uA; off when EN = 0 (longer L leaves the kit's ss bins)
XMS2 SU N1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ at Vgs(MN1) ~ 0.7 V sinks ~ 8 uA >> MS3: SU < 20 mV once running
XMS1 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ kick: ~ 50 uA at Vgs 1.8 V pulls VBP (and the 11.5 pF filter) down
XMSE SU ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ EN = 0: holds SU low so the kick cannot fight MPEN

* enable: EN = 0 lifts every mirror gate to VDD
XMPEN VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ overrides the core (MS1 is held off then)
XMPEF GFILT EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ long L: off-leakage x 6.45 MOhm stays in uV at 105 C

* IB_RING and IB_MON: one gate RC filter (GFILT) feeds both 10-unit outputs
* (shared: half the charge to move at start-up; the filtered core noise is then common to the
* ring and the monitor, which the monitor sees as the ring's own shift)
XRF VBP GFILT VSS sky130_fd_pr__res_xhigh_po_0p35 L=875       $ 6.45 MOhm (2500 sq of 2 kOhm xhigh poly): tau with XCF
XCF VDD GFILT VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8   $ 11.5 pF (1600 um2, op Cgg at |Vgs| 1.42 V): tau 70-91 us, >= 40 us at every corner
XSF VBP FAST GFILT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ FAST shorts XRF: ~ 5 kOhm x 11.5 pF = 60 ns; injects < 0.05 % of IB when it opens
XMPR IB_RING GFILT SPR VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=10 $ 50 uA; 240 um2 of gate keeps its own flicker low
XDR VDD SPR VSS sky130_fd_pr__res_high_po_2p85 L=33.8         $ 4 kOhm = 40 kOhm / 10 units (wide: its head resistance is small)
XMPM IB_MON GFILT SPM VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=10 $ 50 uA, as XMPR
XDM VDD SPM VSS sky130_fd_pr__res_high_po_2p85 L=33.8         $ as XDR

* reference string: VREFH 1.1, VREF 0.9 V at 1.8 V
XMPV VT ENB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ switch ~ 300 Ohm, taken off XRV1
XRV1 VT VREFH VSS sky130_fd_pr__res_high_po_1p41 L=24.5         $ 5.92 kOhm; 1p41: heads 0.28 kOhm, 230 Ohm/um
XRV3 VREFH VREF VSS sky130_fd_pr__res_high_po_1p41 L=6.51       $ 1.78 kOhm: VREFH - VREF = 0.2 V
XRV5 VREF VSS VSS sky130_fd_pr__res_high_po_1p41 L=33.53        $ 8.0 kOhm; 16 kOhm in all: Thevenin 4.0 k at VREF, 3.8 k at VREFH

* window thresholds from a supply-independent current: VWHI 1.25, VWLO 0.55 V
* the current is dVBE/R0 + VBE/R1 (zero TC), so I R = bandgap x resistor ratio: no R corner.
XB1 GA GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58        $ ~5.4 uA, weak inversion; L 8 for the supply (11 mV at -5 %)
XB2 GB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XB3 VWHI GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58      $ copy into the window string: drain near GA's
XMPCP IB_CP GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=110.98 L=8 ad=32.18 as=32.18 pd=222.54 ps=222.54  $ IB_CP 15 uA at tt: 2.8 x the branch, so Icp R1 = bandgap x poly ratio
XNA GA GA EA VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ equal gates and currents hold EB at EA
XNB GB GA EB VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XQ1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ20 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40       $ 8 of Q1 (m= is ignored on the kit's pnp)
XQ21 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ22 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ23 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ24 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ25 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ26 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ27 VSS VSS EQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XR0 EB EQ VSS sky130_fd_pr__res_high_po_0p35 L=26.2              $ 27 kOhm: dVBE/R0 ~2 uA
XR1A EA VSS VSS sky130_fd_pr__res_high_po_0p35 L=203.57         $ 203.5 kOhm: VBE/R1 ~3.4 uA; R1/R0 set by runs at -40, 27, 105 C
XR1B EB VSS VSS sky130_fd_pr__res_high_po_0p35 L=203.57
XRS1 VWHI VWLO VSS sky130_fd_pr__res_high_po_0p35 L=130.69       $ 131 kOhm
XRS2 VWLO VSS VSS sky130_fd_pr__res_high_po_0p35 L=102.55        $ 103 kOhm: centred between ss_hot and ff_cold
XSP SU2 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ start-up as the core's
XSN SU2 EA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK GB SU2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE SU2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE GB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ EN = 0: off

* wire loads until drawn: 2 fF a net plus 1 fF a fan-out
CW1 ENB VSS 6f      $ wire load until drawn (4 fan-outs)
CW2 N1 VSS 5f       $ wire load until drawn (3 fan-outs)
CW3 NS VSS 3f       $ wire load until drawn
CW4 VBP VSS 9f      $ wire load until drawn (7 fan-outs)
CW5 SU VSS 3f       $ wire load until drawn
CW6 GFILT VSS 4f    $ wire load until drawn (2 fan-outs)
CW8 VT VSS 3f       $ wire load until drawn
CW9 VREF VSS 3f     $ wire load until drawn
CW17 VREFH VSS 3f   $ wire load until drawn
CW18 VWHI VSS 3f    $ wire load until drawn
CW19 VWLO VSS 3f    $ wire load until drawn
CW20 GA VSS 5f      $ wire load until drawn
CW21 GB VSS 6f      $ wire load until drawn
CW22 EA VSS 3f      $ wire load until drawn
CW23 EB VSS 3f      $ wire load until drawn
CW24 EQ VSS 3f      $ wire load until drawn
CW25 SU2 VSS 3f     $ wire load until drawn
CW10 IB_CP VSS 3f   $ wire load until drawn
CW11 IB_RING VSS 3f $ wire load until drawn
CW12 IB_MON VSS 3f  $ wire load until drawn
CW13 SP1 VSS 3f     $ wire load until drawn
CW14 SP2 VSS 3f     $ wire load until drawn
CW16 SPR VSS 3f     $ wire load until drawn
CW7 SPM VSS 3f      $ wire load until drawn
.ends bias
