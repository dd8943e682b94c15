* model bench: the monitor and the bias cell alone, the servo from a settled level at another REF duty
.options method=trap
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1n 50p 50p @THIGH@ 20n)
Ven en 0 {vdd}
Vfast fast 0 0
Vbyp byp 0 0
@CELLS@
* the ring's ICOMP diode level stands in for the ring
Vicomp icomp 0 0.7
Rring ib_ring 0 16k
Rcp ib_cp 0 40k
Rlen en 0 10k
Rlfast fast 0 10k
Rlbyp byp 0 10k
Rlref ref 0 10k
.ic @IC@
.control
tran 50p @STOP@ 0 100p
@MEAS@
.endc
