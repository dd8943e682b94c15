* loop bench: the ring's frequency at one band and VCTRL, monitor on, with the bias cell
* (benches/loop.py fills @...@); the bias filters start at their DC level (the operating point)
.options method=trap
* vdd comes from the corner's header ($SIGNOFF_HEADER)
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1n 50p 50p 9.95n 20n)
Ven en 0 {vdd}
Vfast fast 0 0
Vbyp byp 0 0
Vctl vctrl 0 @VCTRL@
@BBITS@
@CELLS@
Cck ck 0 15f
Cfbck fbck 0 10f
* the pump's input diode
Rcp ib_cp 0 40k
* gate-only sources get a resistive load (timestep too small otherwise)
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
* the ring starts from a kick on one stage node; the monitor's held nodes where an earlier run left them
.ic @IC@
* the analysis and its measures sit in .control: a .meas beside a .tran made batch mode run twice
.control
tran @TMAX@ @STOP@
@MEAS@
meas tran vref_v find v(vref) at=@TEND@
set wr_singlescale
wrdata @DATA@ v(fbck)
.endc
