* loop bench, check of the behavioural oscillator and feedback path: vctrl fixed at the bias
* cell's vref, as the settling run holds it until the pump starts. benches/loop.py fills @...@.
.options method=trap
Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Rlen en 0 10k
Rlfast fast 0 10k
@CELLS@
Rlring ib_ring 0 16k
Rlmon ib_mon 0 16k
aosc vref fbck kanto_osc
.model kanto_osc d_osc(cntl_array=[@VLIST@] freq_array=[@FLIST@] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
apath [fbck] [divout_d fb_d] kanto_path
.model kanto_path d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1e-12
* the step ceiling keeps d_osc from stepping over its own edges (a longer step lost four)
.tran 100p @STOP@ 0 200p
.meas tran vref_v find v(vref) at=1n
