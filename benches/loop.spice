* loop bench, step 3: the whole kanto-clock loop at transistor level (model/loop.py fills @...@)
* Every block is its transistor cell (pll/kanto_pll.spice); the modulator is rtl/kanto_dsm.sv in Icarus.
* Started settled: VCTRL and C1 at the measured VCTRL, the bias filters at their DC level, the band
* and the modulator's gain preset. A probe run with the pump off comes first and finds the feedback
* edges' phase; PEN rises just before the first reference edge that falls on a feedback edge.
* Tolerances: reltol 2e-3, vntol 10 uV, abstol 100 pA cut the run by about 30 % against the defaults;
* on a 40 ns window they moved the free-running feedback edges by 2.5 ps at 9 ns and 4.7 ps at 25 ns
* (a frequency error of 0.02 %, which the closed loop removes). Device bypass was tried and refused:
* it lost a divider edge.
.options method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5
* vdd comes from the corner's header ($SIGNOFF_HEADER): a .param vdd here would override it
.include $ROOT/pll/kanto_pll.spice
Vsup vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} @REFDELAY@ 50p 50p 9.95n 20n)
Ven en 0 {vdd}
Vfast fast 0 0
Vpen pen 0 PWL(0 0 @PENAT@ 0 {@PENAT@+100p} {vdd})
Vpre pre 0 0
Vbyp byp 0 0
* the preset band, B0 first
Vb b0 0 {@B0@}
Vb1 b1 0 {@B1@}
Vb2 b2 0 {@B2@}
Vb3 b3 0 {@B3@}
Vb4 b4 0 {@B4@}
Vb5 b5 0 {@B5@}
xpll vdd 0 ref en fast pen pre byp b0 b1 b2 b3 b4 b5 p0 p1 p2 p3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 divout early lockwin vhi vlo ckout vctrl fb kanto_pll
Cload ckout 0 @LOAD@
* sources that drive only gates get a resistive load: a branch current of pure gate charge stalls
* ngspice's Newton steps after a breakpoint ("Timestep too small" on such a source)
Rlen en 0 10k
Rlfast fast 0 10k
Rlpen pen 0 10k
Rlpre pre 0 10k
Rlbyp byp 0 10k
Rlb0 b0 0 10k
Rlb1 b1 0 10k
Rlb2 b2 0 10k
Rlb3 b3 0 10k
Rlb4 b4 0 10k
Rlb5 b5 0 10k
@COSIM@
* the DTC code as one number, for the log of D's change times (DR2)
Bcode code 0 V={(v(d0)+2*v(d1)+4*v(d2)+8*v(d3)+16*v(d4)+32*v(d5)+64*v(d6)+128*v(d7)+256*v(d8))/vdd}
* the ring starts from a kick on one stage node; the bias filters start at the operating point (their DC);
* the monitor's held nodes start where the ring measurement (step 2) left them
.ic v(vctrl)=@VCTRL@ v(xpll.xlf.nc1)=@VCTRL@ v(xpll.xring.n1)=0 @MONIC@
* the operating point's start: an earlier run's operating point (.nodeset), where the bench has one.
* The whole deck's operating point is fragile (its latches and dynamic nodes): Newton, gmin and source
* stepping from ngspice's own start failed at ff_cold for one VCTRL and passed for another 21 mV away.
@NODESET@
.tran 20p @STOP@
.control
run
set wr_singlescale
wrdata @DATA@ v(ref) v(fb) v(divout) v(code) v(vctrl) i(vsup) v(xpll.fbck)
.endc
