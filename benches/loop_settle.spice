* loop bench, settling run: bias, pfd, cp, lf and vwin transistors; ring and monitor a fitted d_osc;
* divider, DTC and modulator in Icarus (tb/kanto_fbpath_cosim.sv). benches/loop.py fills @...@.
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5
* vdd comes from the corner's header ($SIGNOFF_HEADER)
Vsup vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} @REFDELAY@ 50p 50p 9.95n 20n)
Ven en 0 {vdd}
Vfast fast 0 0
* pre holds vctrl and c1 at vref until the pump starts
Vpen pen 0 PWL(0 0 @PENAT@ 0 {@PENAT@+100p} {vdd})
Vpre pre 0 PWL(0 {vdd} @PENAT@ {vdd} {@PENAT@+100p} 0)
Vpreh preh 0 0
@ICP@
@CELLS@
* the ring's and monitor's input diodes (about 0.8 V at 50 uA)
Rlring ib_ring 0 16k
Rlmon ib_mon 0 16k
* the ring's two v-i gates on vctrl
Cring vctrl 0 80f
* gate-only sources get a resistive load (timestep too small otherwise)
Rlen en 0 10k
Rlfast fast 0 10k
Rlpen pen 0 10k
Rlpre pre 0 10k
Rlpreh preh 0 10k
* oscillator fitted at the corner: the probe's frequency at its vctrl, the ring deck's slope
aosc vctrl fbck kanto_osc
.model kanto_osc d_osc(cntl_array=[@VLIST@] freq_array=[@FLIST@] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
apath [fbck] [divout_d fb_d] kanto_path
.model kanto_path d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1e-12
afb [fb_d divout_d] [fb divout] kanto_fbdac
.model kanto_fbdac dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
Rlfb fb 0 100k
Rldiv divout 0 100k
* the analysis and its measures sit in .control: a .meas beside a .tran made batch mode run twice
.control
* trtol back to its default from the 1 that ngspice sets for XSPICE devices: 27.25 ps against
* 27.51 at tt, a quarter faster (loop bench's settling deck, tt, 2026-12-21)
set xtrtol=7
tran 20p @STOP@ 0 @TMAX@
meas tran vctrl_end avg v(vctrl) from=@TLAST@ to=@STOP@
meas tran nc1_end find v(@NC1@) at=@STOP@
meas tran vd_end find v(@VD@) at=@STOP@
set wr_singlescale
wrdata @DATA@ v(ref) v(fb) v(vctrl)
.endc
