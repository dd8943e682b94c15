* loop bench: the monitor's servo settling alone with the bias cell, before the band search
* (benches/loop.py fills @...@). the ring's icomp diode is a source at its level; the held
* levels do not depend on it, as the servo closes through the monitor's own line.
.options method=trap
* vdd comes from the corner's header ($SIGNOFF_HEADER)
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1n 50p 50p 9.95n 20n)
Ven en 0 {vdd}
Vfast fast 0 0
Vbyp byp 0 0
@CELLS@
* ring input diode level (0.71 V at tt)
Vicomp icomp 0 0.7
Rring ib_ring 0 16k
Rcp ib_cp 0 40k
Rlen en 0 10k
Rlfast fast 0 10k
Rlbyp byp 0 10k
.ic @IC@
.control
tran 50p @STOP@
@MEAS@
meas tran vref_v find v(vref) at=@TEND@
.endc
