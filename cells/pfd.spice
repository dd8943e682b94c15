* pfd
* QB and X of each flip-flop are dynamic for at most half a reference period (10 ns): safe at 105 C.
* at DC with EN high and REF, FB low they float, so ngspice finds the operating point by gmin stepping.
* each switch of a pair leaves only once the other's gate has switched (UP by a NOR, DN and DNB by
* NANDs): a pair that broke before it made left a node charge that moved the pump's zero.
* a PFD of kit flip-flops needs a delay in its reset: here the loop flip-flop, two NANDs, flip-flop.
.subckt pfd VDD VSS EN REF FB UP UPB DN DNB EARLY LOCKWIN
* REF flip-flop
XMu1 ua1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ precharge of UX (series with Mu2): 2x nmos W for equal drive
XMu2 UX  RST ua1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMu3 UX  RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ reset pulls X low
XMu4 UQB UX  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ X low -> QB high (static hold after reset)
XMu5 UQB REF ua2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clock edge pulls QB low (stack of 2: 2x W)
XMu6 ua2 UX  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $
XMu7 UQ1 UQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ Q1 for the reset NAND, mutex and UPB
XMu8 UQ1 UQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $
XMu15 VSS UQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 fF on UQ1, with XMe3/XMe4 EARLY's balance
XMu9  UPB UQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ UPB = NOT Q1, the main pmos switch
XMu10 UPB UQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMu11 un1 UQB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ UP = NOR(UQB, UPB): the dummy leaves only once UPB is low
XMu12 UP UPB un1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu13 UP UQB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ and comes back as QB rises, a gate before UPB
XMu14 UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* FB flip-flop (mirror of the REF one)
XMd1 da1 FB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as Mu1
XMd2 DX  RST da1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMd3 DX  RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $
XMd4 DQB DX  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $
XMd5 DQB FB  da2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $
XMd6 da2 DX  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $
XMd7 DQ1 DQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $
XMd8 DQ1 DQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $
XMd9 dab DQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dab = NOT Q1 and da = NOT TG(QB): the pulse both ways
XMd10 dab DQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd11 dt VDD DQB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on TG: one inverter's delay, so da and dab switch together
XMd12 dt VSS DQB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $
XMd13 da dt VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd14 da dt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd16 DN dab VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ DN = NAND(dab, DNB): the main nmos switch leaves only once DNB is high
XMd17 DN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd18 DN dab dn1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd19 dn1 DNB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd20 DNB da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ DNB = NAND(da, DN): the dummy leaves only once DN is high
XMd21 DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd22 DNB da dn2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd23 dn2 DN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* reset: RST = (UQ1 AND DQ1) OR NOT EN, two gates
XMr1 nr1 UQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NAND(UQ1, DQ1): low = both flip-flops set
XMr2 nr1 DQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMr3 nr1 UQ1 nr1s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $
XMr4 nr1s DQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $
XMr5 RST nr1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ RST = NAND(nr1, EN); a slow rise keeps the dummies' pulses over 150 ps
XMr6 RST EN  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $
XMr7 RST nr1 r0s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMr8 r0s EN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMr9  r1b RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ RSTB for the LOCKWIN latch's transmission gates only
XMr10 r1b RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $
* EARLY: mutual exclusion of UQ1 and DQ1, held by an SR latch
XMe1 ea UQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ ea = NAND(UQ1, eb): falls if REF's flip-flop won
XMe2 ea eb  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $
XMe3 ea UQ1 eas VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08    $ 1.25 um: EARLY decides at the pump's zero, not 12 ps after it
XMe4 eas eb VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08    $
XMe5 eb DQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ eb = NAND(DQ1, ea): falls if FB's flip-flop won
XMe6 eb ea  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $
XMe7 eb DQ1 ebs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $
XMe8 ebs ea VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $
XMe9  EARLY ea  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EARLY = NAND(ea, eq): set by ea low
XMe10 EARLY eq  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $
XMe11 EARLY ea  ees VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $
XMe12 ees   eq  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $
XMe13 eq eb    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ eq = NAND(eb, EARLY): reset by eb low
XMe14 eq EARLY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMe15 eq eb    eqs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMe16 eqs EARLY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $
* LOCKWIN: the RC charges only while one flip-flop is set, so it times |FB - REF| and not the reset
* pulse; it holds through the reset and the latch reads it as RST ends
XMw1 wor UQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ wor = NAND(UQB, DQB) = UP OR DN
XMw2 wor DQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMw3 wor UQB wors VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $
XMw4 wors DQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $
XMw17 wn wor VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ wn = NOT wor, sized for the 4 um switch
XMw18 wn wor VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMw19 wp wn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ on from the first edge, about 1.2 kOhm
XRw   wp wq VSS sky130_fd_pr__res_high_po_0p35 l=5.5                                        $ l sets the window; high poly is linear, xhigh poly's voltage-dependent body left wrc singular at DC
XMw21 wrc nr1 wq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pass gate, off once both are set; at the capacitor's side, so wp's charge stays out
XMw22 wrc wb wq VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ its pmos half carries wrc above VDD - Vtn
XMw23 wb nr1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ wb = NOT nr1
XMw24 wb nr1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: little load on nr1
XMcw  VDD wrc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 17 fF of gate, inverted below 1.4 V
XMw20 wrc wn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ empties wrc between pulses
XMw5 wd1 wrc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ trips near VDD/2
XMw6 wd1 wrc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $
XMw7 W   wd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ W drives the latch input firmly
XMw8 W   wd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $
XMw9  lm  RST W  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ latch input TG, on while RST = 1
XMw10 lm  r1b W  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $
XMw11 LOCKWIN lm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LOCKWIN = NOT W (captured)
XMw12 LOCKWIN lm VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $
XMw13 lf  LOCKWIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback inverter: the input gate overrides it
XMw14 lf  LOCKWIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $
XMw15 lm  r1b lf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback TG, on while RST = 0
XMw16 lm  RST lf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $
* wire load until drawn: 2 fF a net plus 1 fF a fan-out
Cw1  ua1 VSS 3f  $ wire load until drawn
Cw2  UX  VSS 5f  $ wire load until drawn
Cw3  UQB VSS 6f  $ wire load until drawn (Mu7/8, TG, NAND wor)
Cw4  ua2 VSS 3f  $ wire load until drawn
Cw5  UQ1 VSS 6f  $ wire load until drawn (UPB inverter, reset NAND, mutex)
Cw48 un1 VSS 2f  $ wire load until drawn
Cw7  UP  VSS 3f  $ wire load until drawn
Cw8  UPB VSS 3f  $ wire load until drawn
Cw9  da1 VSS 3f  $ wire load until drawn
Cw10 DX  VSS 5f  $ wire load until drawn
Cw11 DQB VSS 6f  $ wire load until drawn
Cw12 da2 VSS 3f  $ wire load until drawn
Cw13 DQ1 VSS 6f  $ wire load until drawn
Cw14 dt  VSS 3f  $ wire load until drawn
Cw15 DN  VSS 3f  $ wire load until drawn
Cw16 DNB VSS 3f  $ wire load until drawn
Cw17 nr1 VSS 3f  $ wire load until drawn
Cw19 r1b VSS 5f  $ wire load until drawn
Cw20 RST VSS 7f  $ wire load until drawn (5 gates)
Cw21 ea  VSS 4f  $ wire load until drawn
Cw22 eb  VSS 4f  $ wire load until drawn
Cw23 EARLY VSS 4f $ wire load until drawn
Cw24 eq  VSS 3f  $ wire load until drawn
Cw25 wor VSS 3f  $ wire load until drawn
Cw26 wd1 VSS 3f  $ wire load until drawn
Cw31 wrc VSS 3f  $ wire load until drawn
Cw32 wn  VSS 4f  $ wire load until drawn
Cw33 wp  VSS 3f  $ wire load until drawn
Cw34 wq  VSS 2f  $ wire load until drawn
Cw35 wb  VSS 3f  $ wire load until drawn
Cw27 W   VSS 3f  $ wire load until drawn
Cw28 lm  VSS 4f  $ wire load until drawn
Cw29 LOCKWIN VSS 4f $ wire load until drawn
Cw30 lf  VSS 3f  $ wire load until drawn
Cw42 dab VSS 3f  $ wire load until drawn
Cw43 da VSS 3f  $ wire load until drawn
Cw46 dn1 VSS 2f  $ wire load until drawn
Cw47 dn2 VSS 2f  $ wire load until drawn
.ends pfd
