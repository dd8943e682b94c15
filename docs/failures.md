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
- **The ring's bias noise was over its 2 ps budget** (the design review's DR12 puts it at 6.7 ps
  rms). Cause: the bias cell's output mirror's own noise lies after the gate filter, so no filter
  inside the bias cell removes it. Fix: the ring filters its own copy of IB_RING on the copy's gate
  (see the ring's section below); the jitter term itself comes with the phase-domain model, from
  `.noise` of the bias cell with the ring's mirror.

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

## PFD, charge pump, loop filter, window comparator

- **A single five-transistor amplifier could not buffer the dummy node over VCTRL 0.5–1.3 V at
  1.71 V.** Cause: one input pair cannot span the range, and an NMOS pair cannot pull the PMOS gate
  low enough at 1.3 V. Fix: a two-sided (NMOS and PMOS) current-output pair feeding the PMOS source's
  diode, the dummy node the loop's only high-impedance node.
- **ngspice refused the pump: "device already exists".** Cause: `XMpd` and `XMpD` are one name to
  ngspice, which ignores case. Fix: distinct names.
- **Reset pulse 750 ps, then 400 ps.** Cause: a long-L delay inverter, four gates in the reset path,
  undersized gates against the wire loads. Fix: a two-gate reset path, larger flip-flop, NAND and
  reset devices: 256 ps inside the PFD at tt.
- **10 fC a cycle at zero phase (about 140 ps of static offset).** Cause: UP's dummy edge led UPB
  by about 70 ps, leaving both PMOS switches off, so the source node spiked and dumped charge; the
  PMOS and NMOS switches also turn on at different gate voltages. Fix: edge-skewed final inverters
  (UPB pull-up W = 1, DN pull-down L = 0.45): the pump's zero is within 9 ps at every corner
  (`python3 benches/pump.py CORNER`: −4.6, +5.0, −8.5 ps at tt, ss_hot, ff_cold).
- **LOCKWIN stuck at 1.** Cause: the weak long-L driver lost to the latch's feedback gate. Fix: a
  normal inverter drives it, and the feedback inverter is the weak one.
- **LOCKWIN's threshold spread from 300 to over 700 ps across corners.** Cause: a long-L inverter
  delay. Fix: a poly–MIM RC: 336–681 ps, still wide (open).
- **A lone UP pulse read 8 % high.** Cause: the 2.5 pF dummy capacitor drooped during a lone pulse.
  Fix: 10 pF; 2.5 % on a lone 3 ns pulse (lone pulses occur only while acquiring).
- **"Timestep too small" in the pump bench.** Cause: REF and FB edges exactly together left the
  symmetric EARLY element no solution to converge to. Fix: both edges built from the same numbers,
  no sweep phase exactly zero.
- **Open:** the UP port pulse is 141 ps at ff_cold (the reset inside the PFD is 210 ps); PRE settles
  C1 in 5–12 µs, not 2 µs, from VREF's 6 kΩ source (VREF needs ≤ 5 kΩ, or SEARCH waits ~12 µs);
  VHI's threshold moves ±59 mV with VDD at the corners (±50 mV asked).

## Divider

- **The static flip-flops never switched (master node stuck near 0.7 V).** Cause: the NOR's
  two-high pull-up through the transmission gate could not overpower an always-on weak keeper.
  Fix: clocked feedback inverters in place of every keeper.
- **The first timing results were too optimistic (1.8 GHz at ss_hot passed).** Cause: the kit's
  models default the drain and source areas to zero, so there were no junction capacitances. Fix:
  every device carries areas of W·0.29 µm; the limit fell to 1.7 GHz at ss_hot.
- **The divider bench's operating point hung at ss_hot** ("singular matrix" on the monitor's VRF,
  then ngspice's slow fallback). Cause: where the operating point converges depends on where the
  ring node is held. Fix: the bench tries a few holds in 0.3 ns decks and uses the first that
  converges, and prints it.
- **Converged decks were refused.** Cause: while converging, a kit resistor model's expression
  prints "Error: ... out of range for ^". Fix: `benches/divider.py` accepts a deck whose only error
  line is that one and whose analysis ran to its end.
- **Open: two miscounted cycles at ff_cold in the fast setting** (18 for 17, 21 for 20), with the
  real ring, monitor and bias (`python3 benches/divider.py` through a local corner). DIVOUT's delay
  after the ring's edge spreads 6–864 ps there, so the ring's output may carry runt edges from the
  monitor's kicks; the divider alone counted right at 1.4 GHz at ff_cold with an ideal clock.
  Cause not found; with the ring and monitor of this cut's end the divider bench counts every cycle
  right at all three corners (`signoff run` on a clean clone of commit c14c586), so the earlier
  miscounts most likely came from the first monitor's kicks on the ring.

- **The divider miscounted again at ff_cold after the monitor's VR divider became high poly**
  (4 cycles in the fast setting; sign-off run by `.ci/run` on commit 8b682b8). The divider deck
  holds one ring node in its operating point and leaves the monitor's INT, HOLD and VRS floating
  there; with the new divider the operating point held at 0 V fell back to ngspice's transient one,
  the bench took its next hold (0.6 VDD), and from that start the fast ring ran at 0.90 GHz instead
  of 1.33 GHz. Fix: the divider deck starts the monitor's slow nodes at 0.6 VDD by .ic, as the ring
  and loop benches do, and an operating-point trial is dropped when ngspice falls back to its
  transient operating point (a count of holds, no longer a 100 s time-out). Then (divider bench
  through `signoff sim` at each corner): tt 0, ss_hot 0, **ff_cold 2** miscounted cycles in the fast
  setting (ring 1.058 GHz; DIVOUT's rise spreads 20–864 ps after the FBCK edge). Open (pending
  `divider_ratios`): runt ring edges at ff_cold, as in the first cut, are the suspect.

## DTC and output buffer

- **Base delay 1.2 ns at tt, longest 3.4 ns at ss_hot.** Cause: a 0.5/0.4 µm load unit's off-state
  capacitance is 0.40 of its on-state one, and the restoring inverter took 0.4–0.5 ns. Fix: a
  0.42/0.8 µm unit (ratio 0.30) and skewed restoring inverters: 2.90 ns longest at ss_hot.
- **The corner spread was feared near 1.9×** (MIM ±25 %, poly ±15 %, MOS pull-down about 2×). Fix: a
  poly-resistor ramp into gate-oxide loads, on a falling ramp: range ratio ss_hot/ff_cold 1.22.
- **INL of 15–20 ps (a concave bow).** Cause: a slow ramp makes an inverter's delay grow less than in
  proportion to the ramp time. Partly fixed: a strong first inverter into a minimum load, and line
  drivers of 0.42/2.0 µm whose lag bends the other way: 4.1–4.6 ps (`python3 benches/dtc.py
  CORNER`). Positive feedback on the ramp node made it worse (19 ps); extra capacitance on the first
  inverter's output gave a sawtooth. **Open: INL ≤ 3 ps is not met** (row `dtc_inl`).
- **+2.2 ps DNL at codes 63→64 at ss_hot.** First suspect, unscaled line pull-ups, was fixed; 2.0 ps
  remains. Cause not yet found.
- **The first DTC bench was too slow and stopped with "Timestep too small".** Cause: a 10 ps maximum
  step and 100 ps edges on the code inputs. Fix: 1 ns code edges, trtol = 1, reltol = 1e-4; per-code
  error under 0.8 ps against a 2 ps-step reference run.
- **The buffer's rise was slower than its fall (75.6 ps at ss_hot).** Cause: PMOS only twice the
  NMOS. Fix: about 2.6×: 62.7 ps.

## Ring and monitor

- **The V–I gave no tuning (its PMOS diode node at 0.26–0.5 V).** Cause: the standard PMOS diode needs
  1.3 V of source-gate voltage. Fix: a low-Vt PMOS diode 10/0.5 µm: the node sits at 1.09 V.
- **The ring stuck near 1.05 GHz with 1 % of tuning or less.** Cause: the weak standard PMOS at
  0.3 µm and heavy self-loading. Fix: the low-Vt PMOS at 0.35 µm (its least length): band 0 reaches
  1.33 GHz at tt.
- **The ring's frequency follows its current only weakly (d ln f / d ln I = 0.25–0.3 at tt).**
  Cause: lightly starved stages, whose inverters set much of the delay. Kept (flicker); the V–I and
  the monitor's gain g are sized for it. **Open:** the slope is 0.21 at ss_hot and 0.5–0.65 at
  ff_cold, so the tuning runs from 1.8–2.1 % (ss_hot, monitor on) to 12–13 % (ff_cold): band_overlap
  fails at ss_hot (ring bench, `signoff sim signoff/kanto.toml ring --corner ss_hot`).
- **Tuning 5.0–5.7 % at tt with the first V–I resistor.** Cause: the xhigh-poly resistor drawn for
  45 kΩ is 58 kΩ at tt. Fix: 36.5 kΩ of high poly: 6.4–6.8 % bypassed, 7.3–7.7 % on, at tt.
- **The ring bench and a band-stepping loop deck stopped with "Timestep too small"** (on the band
  bits' sources, BYP or VCTRL). Cause: ideal sources that drive only gates, whose branch current is
  pure gate charge; Newton could not meet it after a breakpoint (KLU, gmin, abstol, xmu, itl4, a
  10 ps step and 100 Ω in series all failed). Fix: 10 kΩ to each rail on such sources in the ring
  bench, 0.5 ns VCTRL ramps, one retry with a 17 ps step ceiling; the loop bench measures one band a
  run (a binary search, as the sequencer will) instead of stepping the code.
- **The band table was erratic (Kvco 20–40 MHz/V, f(V_LO) above f(0.9 V)).** Cause: measured 1.3 ns
  after each step. Fix: wait 4 ns.
- **3 fF of wire load on the bank's switch nodes broke the binary weights** (LSB at 42 % of its
  weight, 5–6 % steps at 7/8, 15/16, 31/32). Cause: a fixed capacitor in series with an off bit's
  MIM. Fix: none there (the bottom plate sits on the switch's drain; there is no route to load).
- **Monitor: the reference sample gave g = 0.25.** Cause: tap 9 is inverted, so the sample fell in
  the integration. Fix: polarity; then tap 8, as tap 9 saw the charge at ss_hot (t_d = 1.34·kT).
- **Monitor: charge current about 30 µA against 50 µA of discharge.** Cause: the current sources'
  gate references ignored three series-switch drops. Fix: replica drops in the bias branches.
- **Monitor: a zero-error offset of +38 mV (ICOMP/IREP +0.12 to +0.18).** Cause: turn-on kicks at
  the reset's end and the window's start, and the line's output lagging REF by about 0.2 ns. Fix:
  correlated double sampling (VRS samples INT after the reset), REF buffered like the line's output,
  a 90 fF trim (the residual offset was read from a harness that the project does not hold, so no
  figure is given here; that monitor has since been replaced by the servo).
- **Monitor: BYP gave −0.84.** Cause: the NMOS bypass switch was off with HOLD and VRS high. Fix: a
  PMOS switch: +0.017 at tt, +0.004 at ss_hot, **+0.041 at ff_cold (open: the pair's drain mismatch)**.
- **Open: the replica line sits −25 % (ff_cold) and +34 % (ss_hot) from kT.** The line moves with
  the corners as the ring does (DR10's intent), so the monitor tries to hold the ring's frequency
  across corners too; its pair saturates (ICOMP/IREP −0.6 to −0.7 at ff_cold, +0.58 at ss_hot) and
  the gain for supply changes falls to about 1.1 at ss_hot. A proposal, not done since it changes the
  architecture's proportional law: high-pass the correction (the pair's reference a τ ≈ 50 µs
  average of HOLD), so only supply changes are corrected and the loop takes the static part.

## The whole loop

- **The loop bench's first whole-loop run slipped at tt** (run of 2026-12-20 16:06, `model/loop.py
  --corner tt`): the feedback period grew from 19.1 to 20.8 ns over the first 200 ns, VCTRL rose to
  1.7 V and the loop slipped at 417 ns. Cause: the monitor's held nodes started at the operating point
  and settled over hundreds of nanoseconds, slowing the ring by 7 % (a separate ring, monitor and bias
  run showed 1.044 GHz falling to 0.946 GHz over 300 ns); the band's VCTRL had been measured in a 60 ns
  window, before they settled. Fix: the monitor's new correlated double sampling settles in a cycle,
  the ring measurement runs 80 ns and reads the held levels at its end, and every later run (and the
  whole-loop deck) starts the held nodes there.
- **The whole-loop deck ran at about 3,000 s per simulated µs** (600 devices, about 5 Newton
  iterations a point, 28 % of points rejected; measured with `rusage` on 10 and 40 ns windows).
  Tried: KLU (5 %), device bypass (lost a divider edge: refused), gear (slower), wider tolerances
  (reltol 2e-3, vntol 10 µV, abstol 100 pA: 30 % faster, feedback edges moved by 2.5–4.7 ps over
  25 ns free-running: taken). The probe and the settling window were cut (100 → 85 ns, 16 → 4
  cycles). **Open:** a run is still longer than the 45 minutes budgeted (DR11).
- **The lock row missed at tt: 885 ps** (sign-off run on a clean clone of commit c14c586,
  2026-12-20, whole loop at 0.9961 GHz). The loop did not slip: the phase error rose from 251 ps to
  885 ps in the first 12 measured cycles and fell to 118 ps by the 64th, while VCTRL rose from its
  preset 0.927 V to about 1.0 V and settled back towards 0.98 V. So the deck did not start settled,
  and the 1 MHz loop was still pulling in over the measured window. First suspicion, a VCTRL preset
  off because the ring measured alone differs from the ring in the whole deck, was tried and proved
  wrong: a probe of the whole deck with the pump off read the ring at 1.00022 GHz at the preset VCTRL
  over 30–85 ns (0.4 % fast, not slow), and a bench that corrected VCTRL from that probe (to 0.886 V)
  would have started the loop further from where it settles; it was taken out again before any
  whole-loop run. Cause, still open: the ring slows by about 1 % over the first microsecond of the
  run, most likely a slow node of the monitor that the deck does not start settled (its reference
  divider VR, about 90 ns of time constant, is left at its operating point and moves with the
  reset's charge each cycle; ff_cold's ring measurement, Kvco read as 468 MHz/V, points the same
  way). Next: settle ring, monitor and bias for a microsecond, and start VR, HOLD and VRS of every run
  from there.
  Cause found (ring deck of the loop bench at tt, band 10, 2026-12-20, runs of 1.2 µs and 300 ns):
  two slow starts, both of the monitor. (1) VR, started at its divider's DC level by the operating
  point, settles about 73 mV lower over a microsecond, and the ring with it (−0.9 % in the first
  200 ns, +0.02 % from 0.6 to 1.2 µs). (2) Even with VR, HOLD, VRS and INT started by .ic at their
  settled levels, the sampled nodes take about five REF cycles to settle after any start (HOLD
  jumps about 10 mV at the first sample), and the ring moves 0.8 % with them over the first 100 ns.
  The probe's window (30–85 ns) and the ring measurement's (40–80 ns) both lay inside that start, so
  the preset VCTRL was 55 mV low and the probe read the ring fast. Fix: the loop bench settles the
  monitor once for 1.2 µs, runs each ring measurement 200 ns and measures its last 50 ns, keeps the
  pump off for the first 160 ns of every whole-loop run, and reads the probe over 160–240 ns; the
  whole deck's ring then read 0.055 % fast at the ring deck's VCTRL, and a second probe after a
  5 mV correction −0.002 %. The whole-loop run at tt then held 47.0 ps peak, no slip (loop bench
  through `signoff sim` at tt, before the monitor's VR divider became high poly; 52.8 ps after it).
- **Every whole-loop run started 25 ps off.** The bench set REF's PULSE delay to the probe's feedback
  edge, but the delay starts REF's 50 ps rise, which crosses VDD/2 25 ps later: the first comparison
  after PEN saw FB 28 ps early (a shortened run at tt, 2026-12-20). Fix: REF's delay is the feedback
  edge less half its rise (`ref_phase` in model/loop.py). Left after it (a shortened run at tt, 16
  measured cycles): −15 ps at the first aligned edge, because REF's phase moves between the probe
  and the main run and the monitor, clocked by REF, moves the ring's phase with it before PEN; and
  the error still grows to −47 ps by the 24th cycle after PEN.
- **Open: the ring creeps +0.044 % over the 1.5 µs after any start.** The ring deck started from the
  monitor's settled levels at tt (band 10, VCTRL 0.9758 V) read 0.99593 GHz at 200–300 ns and
  0.99637 GHz at 1.5 µs, while VR, HOLD − VRS, ICOMP, T, P, IB_RING, the filter node and the band
  nodes' swing stayed constant to 0.1 mV or better (runs of 2026-12-20). In the closed loop this is
  a frequency ramp that C1 must follow: VCTRL falls about 4.5 mV over the run, and the charge C1
  needs is a DN phase of about −35 ps every cycle (47 pF × 3 mV/µs × 20 ns / 79 µA), so the peak
  error of the tt run sits near the 50 ps limit. With the monitor bypassed the ring creeps +0.020 %
  over the same time (1.01880 to 1.01900 GHz), so about half is the ring's own and half comes through
  the monitor; with a 10 ps step ceiling in place of 20 ps the ring runs 0.08 % faster and creeps
  +0.046 %, so the creep is not the time step's. With the bias cell replaced by ideal 50.2 µA
  sources (monitor bypassed) it is +0.022 % at band 10 (1.01892 to 1.01914 GHz), so not the bias;
  at band 0, where all six bank bits are off (bias cell in, monitor bypassed), +0.042 % (1.34358 to
  1.34414 GHz). So it is in the
  ring's core and grows with the number of off bits: the off bits' bottom plates (K nodes) float on
  their switches' junctions, and their low level moved about 1 mV over the run. A trial (not
  adopted; a copy of the cells with a 10 MΩ resistor from each bank node to VSS, band 0, monitor
  bypassed, bias cell in) settled in 0.7 µs and then held 1.33178–1.33180 GHz to 1.5 µs: the
  floating bank nodes are the creep. The keepers also slowed band 0 by 0.9 % and their own settling
  is 0.7 µs, so they are not a fix as they stand; next: a defined DC for the off bits' bottom plates
  that settles fast (a switched keeper or a complementary switch), sized with the band table.
- **The whole deck's operating point failed at ff_cold for one VCTRL and passed 21 mV away**
  (Newton, gmin and source stepping failed, "singular matrix" on the PFD's lock-window RC node and
  then on the window comparator's ladder, both xhigh poly; ngspice then fell back to its transient
  operating point, still unfinished after 30 minutes). High poly in those two cells did not cure it
  on its own. Fix (bench): every whole-loop run starts its operating point from the run before
  (.nodeset of the converged run's every node, which converged at once), the first probe from
  ngspice's own start and then from the ring deck's operating point; a run whose log shows the
  fall-back is stopped and tried from the next start (a count of starts, not a time).
- **The loop bench's ring measurement stopped with "Timestep too small" at ss_hot** (on the band
  bit source B4, at the run's last point; CI run of 2026-12-20 on commit c14c586). Cause: as in the
  ring bench, sources that drive only gates. Fix: 10 kΩ loads on those sources in both loop decks,
  and one retry with a 17 ps step ceiling for the ring measurement (the retry was needed at ss_hot,
  band 31, and passed).
- **The CI run of commit 419f46d failed** (exit 2 after 3,534 s, SIGNOFF FAIL in the spec group).
  Cause, inferred from run times because the run's spec section was not kept: that commit made
  every bench run its decks one at a time (KANTO_JOBS=1), so that the three whole-loop runs would
  keep a core each; the ring and divider benches, whose decks had taken 5,976 s and 4,965 s of
  summed run time at tt in the sign-off run of c14c586, then pass their 40- and 30-minute
  time-outs. Fix: the benches run their decks side by side again; the block benches run ngspice at
  nice 10 (benches/spicerun.py), so the whole-loop runs keep their cores, and their time-outs allow
  for the lower priority (ring and divider 90 min, DTC 60 min).
- **The loop decks ran every corner at 1.8 V.** Each loop deck (benches/loop.spice, loop_ring.spice,
  loop_dtc.spice) set `.param vdd=1.8` after the corner's header, and ngspice takes the later
  definition: the whole-loop runs at ss_hot and ff_cold of every earlier sign-off run were at 1.8 V,
  with the band bits at the corner's 1.71 or 1.89 V. Seen in the operating point of a ss_hot ring
  measurement (vdd 1.8, b0 1.71). Fix: the decks take vdd from the header only.
- **At ss_hot the monitor's VR sat at −2.5·10⁹ V for the whole run** (the loop bench's ring
  measurement, band 31, 1.2 µs; VR's operating point was that, and the transient kept it; the
  reset node RS at −6.9 kV). Cause: the kit's xhigh-poly model has a voltage-dependent body, and the
  VR divider was xhigh poly although it carries DC: the bias cell's rule (resistors that carry DC
  are high poly) was not applied to the monitor. The ring and divider benches' decks, which start
  INT, HOLD and VRS by .ic, had found the physical point (VR 1.027 V at ss_hot). Fix: the divider is
  high poly (77 k / 116 k), and the loop bench starts the monitor's slow nodes at VR's DC level.
- **d_cosim's Icarus shim prints "Error: time reversal ... in Icarus Shim VPI!"** whenever ngspice
  rejects a time step after Icarus took an input event. Checked on a run with transistor PFD, pump,
  filter, divider and DTC around an ideal oscillator: the feedback period stayed within 2.5 ps of
  20 ns, so the message moves nothing measured; `benches/spicerun.py` accepts exactly that line.
