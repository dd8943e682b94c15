* modulator in icarus under d_cosim at N = 17.37, G = 2880, as the loop decks instance it
* run from the project's root after make cosim: sim_args is relative to the working folder

.param vdd=1.8
.options method=trap

vdd vdd 0 {vdd}
* DIVOUT: 50 MHz, high 5 ns (the divider's DIVOUT is high >= 4 ns), 50 ps edges
vdiv divout 0 pulse(0 {vdd} 2n 50p 50p 5n 20n)

* the logic, as a loop deck instantiates it
adiv [divout] [divout_d] kanto_adc
.model kanto_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adsm [divout_d] [p3_d p2_d p1_d p0_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] kanto_dsm
.model kanto_dsm d_cosim simulation="ivlng" sim_args=["build/cosim/kanto_dsm.vvp"] delay=1p
adac [p3_d p2_d p1_d p0_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+    [p3 p2 p1 p0 d8 d7 d6 d5 d4 d3 d2 d1 d0] kanto_dac
.model kanto_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
* the divider's and the DTC's control inputs, about 2 fF each
cp3 p3 0 2f
cp2 p2 0 2f
cp1 p1 0 2f
cp0 p0 0 2f
cd8 d8 0 2f
cd7 d7 0 2f
cd6 d6 0 2f
cd5 d5 0 2f
cd4 d4 0 2f
cd3 d3 0 2f
cd2 d2 0 2f
cd1 d1 0 2f
cd0 d0 0 2f

.control
tran 10p 400n
let pcode = (v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3)) / 1.8
let dcode = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7) + 256*v(d8)) / 1.8
* expected P and D at rising edge k (edge 0 at 2 ns: the reset state), from the rtl's
* equations with P_AHEAD = 1; every residue at least 0.1 LSB from a rounding boundary
compose expp values 1 1 2 1 1 2 1 1 2 1 2 1 1 2 1 1 2 1 2 1
compose expd values 0 133 266 40 173 306 79 212 346 119 252 25 158 292 65 198 331 104 238 11
let errs = 0
let k = 0
while k < 20
  let tk = 1.9e-9 + 20e-9 * k
  meas tran pk find pcode at=$&tk
  meas tran dk find dcode at=$&tk
  if abs(pk - expp[k]) > 0.1
    let errs = errs + 1
  end
  if abs(dk - expd[k]) > 0.1
    let errs = errs + 1
  end
  if k < 6
    echo edge $&k: P = $&pk D = $&dk
  end
  let k = k + 1
end
* DIVOUT's first fall (7.075 ns) to D2's first change: clock-to-output of the logic plus the bridges
meas tran tcq trig v(divout) val=0.9 fall=1 targ v(d2) val=0.9 cross=1
let tcq_ns = tcq * 1e9
print tcq_ns
let cosim_errors = errs
print cosim_errors
.endc
.end
