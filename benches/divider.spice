* Divider bench: the divider (mmd) clocked by the ring's FBCK, the ring fed by the bias cell and the
* monitor as in the loop, at one band code and one control voltage. P steps through a list of
* values; each new value is taken on DIVOUT's falling edge, as the logic does it (an XSPICE
* flip-flop on the inverted DIVOUT samples a time staircase), so the bench checks the timing
* contract as well as the counts. The divider's output drives the DTC's input load.
* Placeholders @...@ are filled by benches/divider.py.
.options method=trap
VDD vdd 0 {vdd}
* bias: enabled, filters not shorted (FAST = 0); the transient starts from the DC operating point,
* where the filter nodes are settled
VEN en 0 {vdd}
VFAST fast 0 0
XBIAS vdd 0 en fast ibcp ibring ibmon vref bias
* the pump's input diode stands in as a resistor (15 uA at about 0.5 V)
RCP ibcp 0 33k
* monitor: clocked by a 50 MHz reference, not bypassed
VREF50 ref 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
VBYP byp 0 0
XMON vdd 0 ref ibmon byp irep icomp monitor
* ring at the band code and control voltage of the setting
VCTRL vctrl 0 @VCTRL@
@BANDS@
XRING vdd 0 vctrl ibring icomp irep b0 b1 b2 b3 b4 b5 ck fbck ring
* CK drives the output buffer's input
CCK ck 0 10f
* the divider, on FBCK
XMMD vdd 0 fbck p0 p1 p2 p3 divout mmd
* DIVOUT load: the DTC's input (10 fF) and the logic's flip-flop and wire (3 fF)
CDIV divout 0 13f
* P: a staircase of values, taken on DIVOUT's falling edge by ideal flip-flops (20 ps edges)
@PSOURCES@
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model div_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model div_inv d_inverter(rise_delay=10p fall_delay=10p)
AADC [divout s0 s1 s2 s3] [ddiv ds0 ds1 ds2 ds3] div_adc
AINV ddiv ddivb div_inv
AFF0 ds0 ddivb null null dq0 null div_ff
AFF1 ds1 ddivb null null dq1 null div_ff
AFF2 ds2 ddivb null null dq2 null div_ff
AFF3 ds3 ddivb null null dq3 null div_ff
ADAC [dq0 dq1 dq2 dq3] [p0 p1 p2 p3] div_dac
* start the ring from a defined state
.ic @RINGIC@
.save v(fbck) v(divout) v(p0) v(p1) v(p2) v(p3) i(vdd)
.control
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(fbck) v(divout) v(p0) v(p1) v(p2) v(p3) i(vdd)
.endc
