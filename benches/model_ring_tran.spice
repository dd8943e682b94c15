* model bench: ring, monitor and bias on one supply, the servo started at its settled level
.options method=trap @OPTIONS@
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1n 50p 50p @THIGH@ 20n)
Ven en 0 {vdd}
Vfast fast 0 0
Vbyp byp 0 0
* VCTRL follows VREF or VREFH of the bias cell, as the filter's preset does, or lies as far below VREF
@VCTRL@
Rlctl vctrl 0 10k
@BITS@
@CELLS@
Cck ck 0 15f
Cfbck fbck 0 10f
* the pump's input diode
Rcp ib_cp 0 40k
* gate-only sources get a resistive load
Rlen en 0 10k
Rlfast fast 0 10k
Rlbyp byp 0 10k
Rlref ref 0 10k
Rlb0 b0 0 10k
Rlb1 b1 0 10k
Rlb2 b2 0 10k
Rlb3 b3 0 10k
Rlb4 b4 0 10k
Rlb5 b5 0 10k
* charge kicks into the first stage node; a kick-free run keeps the same breakpoints at zero current
Ikick 0 xring.n1 PWL(@KICK@)
.ic @IC@
.control
save @SAVE@ @EXTRA@
tran @TSTEP@ @STOP@ 0 @TMAX@
set wr_singlescale
wrdata @DATA@ @SAVE@
@MEAS@
.endc
