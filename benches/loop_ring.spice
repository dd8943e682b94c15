* loop bench, step 2: the ring's frequency at one band and VCTRL, monitor on (model/loop.py fills @...@)
* The ring, its monitor (BYP = 0, clocked by a 50 MHz REF) and the bias cell (EN = 1, FAST = 0),
* VCTRL held by a source; the bias filters start at their DC level (the operating point).
.options method=trap
* vdd comes from the corner's header ($SIGNOFF_HEADER): a .param vdd here would override it
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1n 50p 50p 9.95n 20n)
Ven en 0 {vdd}
Vfast fast 0 0
Vbyp byp 0 0
Vctl vctrl 0 @VCTRL@
@BBITS@
xbias vdd 0 en fast ib_cp ib_ring ib_mon vref bias
xring vdd 0 vctrl ib_ring icomp irep b0 b1 b2 b3 b4 b5 ck fbck ring
xmon vdd 0 ref ib_mon byp irep icomp monitor
Cck ck 0 15f
Cfbck fbck 0 10f
Rcp ib_cp 0 40k
* sources that drive only gates get a resistive load: a branch current of pure gate charge stalls
* ngspice's Newton steps after a breakpoint ("Timestep too small" on such a source)
Rlen en 0 10k
Rlfast fast 0 10k
Rlbyp byp 0 10k
Rlctl vctrl 0 10k
Rlb0 b0 0 10k
Rlb1 b1 0 10k
Rlb2 b2 0 10k
Rlb3 b3 0 10k
Rlb4 b4 0 10k
Rlb5 b5 0 10k
* the ring starts from a kick on one stage node; the monitor's held nodes start where an earlier run
* of this deck left them (the first run of a corner starts them at the operating point)
.ic v(xring.n1)=0 @MONIC@
.tran @TMAX@ @STOP@
.meas tran hold_end find v(xmon.hold) at=@TEND@
.meas tran vrs_end find v(xmon.vrs) at=@TEND@
.meas tran vr_end find v(xmon.vr) at=@TEND@
.control
run
set wr_singlescale
wrdata @DATA@ v(fbck)
.endc
