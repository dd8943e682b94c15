# kanto-clock: design failures

Each failure met while designing, with its cause and its fix (or what is still open). Newest
blocks last. Figures name the run or command that showed them.

## Bias cell and the device tables

- **Tables script crashed on pfet_01v8_lvt at L = 0.15 µm.** Cause: the kit's least length for
  that device is 0.35 µm. Fix: each device has its own list of lengths in `tools/tables.py`.
- **Start-up pull-up at L = 20 µm aborted ngspice at ss (negative Pclm).** Cause: that length is
  outside the kit's model bins. Fix: L = 8 µm, with a wider pull-down on the start-up node.
- **The start-up device sank 0.53 µA from VBP in normal running.** Cause: the start-up node sat at
  0.63 V, its pull-down too weak. Fix: W = 4 µm; the node now sits below 20 mV.
- **VREF 27 mV low.** Cause: 760 Ω of enable switch in series with the divider's top resistor. Fix:
  a 10 µm switch and a shorter top resistor.
- **`m=` on the kit's poly resistors is ignored by ngspice** (m = 10 gave one resistor's value).
  Fix: every resistor is sized by its own L and W.
- **At tt with VDD +5 % the operating point put a degeneration node at −9.5 kV and IB_RING at 0.**
  Cause: the xhigh-poly model's voltage-dependent body. Fix: resistors that carry DC are high poly.
- **The noise estimate was 6 dB optimistic with xhigh-poly degeneration.** Cause: the kit's
  xhigh-poly body is noiseless in `.noise`. Fix: high poly where noise matters; the filter
  resistor's own noise is still missing from `.noise` (estimated ≤ −135 dB/Hz at 10 kHz, falling as
  1/f², about 0.5 ps), to be added by the model.
- **Start-up took 12.8–14.8 µs, longer than the ≥ 10 µs BIAS state.** Cause: two 13 pF filters and
  0.25 V of degeneration left too much charge for a 10 µA core. Fix: one shared gate filter
  (GFILT, 11.5 pF) for IB_RING and IB_MON, 0.2 V of degeneration: 3.8–6.4 µs (`python3
  benches/bias.py CORNER`).
- **A false 0.5 % step in IB_RING when FAST fell at ff_cold.** Cause: trapezoidal ringing on the
  load nodes with the default 0.5 µs maximum step. Fix: a 20 ns maximum step and 1 µs averages in
  the bench.
- **Open: the ring's bias noise is still about 6.7 ps rms (budget 2 ps).** Cause: the output
  mirror's own noise lies after the gate filter, so no filter inside the bias cell removes it; a
  50 µA source with this headroom has this floor (−149.4 dB/Hz at 1 MHz with degeneration, −145.3
  without). Estimate: `.noise` of `benches/bias.py` at tt through a second-order loop of 0.7 MHz,
  ζ 0.7, 10 kHz–25 MHz, with the ring's frequency following IB one to one (a helper's NumPy script,
  not committed; the model will carry this term). Fix to come: filter the ring's high-current
  starving mirror's gate inside the ring, on a path apart from the V–I and ICOMP.

## Modulator and co-simulation

- **A second `tran` in one ngspice process gave a silent wrong result** (d_cosim drove zeros, with
  only the warning "mismatched XSPICE/co-simulator input counts: 1/0"). Cause: Icarus (libvvp)
  cannot start twice in one process. Fix: one transient per ngspice process; the runner
  (`benches/spicerun.py`) now fails on that warning.
- **The reset P appeared 0.6–3 ns late at start-up.** Cause: d_cosim's and adc_bridge's default
  1 ns delays, and d_cosim drives zeros until its first step. Fix: 1 ps delays, the flip-flops'
  clock-to-output modelled in the wrapper (TCQ).
- **The first phase check required a zero mean error and failed on correct RTL.** Cause: periodic
  residue patterns (α = ½, 0.3) have a rounding mean of −0.125 LSB. Fix: the check bounds every
  edge's error instead.
- **The rounding term was written `(a + 1) << n`.** Cause: `+` binds tighter than `<<`. Fix:
  `a + (1 << n)`, found before the first run.
