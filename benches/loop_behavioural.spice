* kanto-clock: the loop on behavioural blocks (design check of the loop's constants)
*
* What it is: the specification's loop (Icp 75 uA, Kvco 68 MHz/V, N = 19.7, R1 17 k, C1 47 pF,
* C2 3.6 pF) with an ideal VCO and an ideal fractional divider-plus-DTC, a PFD of XSPICE flip-flops
* with a 200 ps reset delay, and an ideal current-steering pump. It was the first closed loop of the
* project; each block was then replaced by its transistor cell in the whole-loop deck (model/loop.py).
*
* The ideal divider and DTC: the VCO's excess phase ph (in VCO cycles, against N*fref) moves the
* feedback edge by ph VCO periods, so FB is REF advanced by ph/(N*fref).
* Run: ngspice -b benches/loop_behavioural.spice (about 9 s). It starts 50 mV off the locked VCTRL
* and prints the settled VCTRL and the phase error (ps) over the last microsecond.

.param fref=50e6 nf=19.7 kvco=68e6 f0={19.7*50e6} icp=75u vdd=1.8
.options method=trap reltol=1e-4

* reference: a steep logistic of the time's phase
Bref ref 0 V={vdd*(0.5+0.5*tanh(40*(sin(2*pi*fref*time))))}
* excess VCO phase in VCO cycles: d(ph)/dt = f(vctrl) - nf*fref
Gph 0 ph cur={kvco*(v(vctrl)-0.9) + f0 - nf*fref}
Cph ph 0 1
* feedback edge: REF advanced by ph VCO periods (ideal divider and DTC)
Bfb fb 0 V={vdd*(0.5+0.5*tanh(40*(sin(2*pi*fref*(time + v(ph)/(nf*fref))))))}

* PFD: two flip-flops clocked by REF and FB, reset together through a 200 ps AND
Aadc [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Ahi hi pull1
.model pull1 d_pullup
Anul nul pull0
.model pull0 d_pulldown
Aup hi dref nul rst qup nqup ff1
Adn hi dfb nul rst qdn nqdn ff1
.model ff1 d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
Aand [qup qdn] rst and1
.model and1 d_and(rise_delay=200e-12 fall_delay=20e-12)
Adac [qup qdn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)

* pump and the filter of the architecture
Gcp 0 vctrl cur={icp*(v(up)-v(dn))/1.8}
R1 vctrl nc1 17k
C1 nc1 0 47p
C2 vctrl 0 3.6p
.ic v(vctrl)=0.85 v(nc1)=0.85 v(ph)=0

.tran 20p 8u uic
.meas tran vctrl_settled avg v(vctrl) from=7u to=8u
.meas tran phase_error_ps avg par('v(ph)/(19.7*50e6)*1e12') from=7u to=8u
.end
