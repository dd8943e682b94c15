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
- **Open in the first cut, closed in the second (below):** the UP port pulse is 141 ps at ff_cold (the reset inside the PFD is 210 ps); PRE settles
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
- **Open in the first cut, closed in the second (below): two miscounted cycles at ff_cold in the fast setting** (18 for 17, 21 for 20), with the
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
  setting (ring 1.058 GHz; DIVOUT's rise spreads 20–864 ps after the FBCK edge). Open in the first cut, closed in the second (below) (pending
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
  inverter's output gave a sawtooth. **Open in the first cut, closed in the second (below): INL ≤ 3 ps is not met** (row `dtc_inl`).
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
  the monitor's gain g are sized for it. **Open in the first cut, superseded by the second (below):** the slope is 0.21 at ss_hot and 0.5–0.65 at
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
- **Open in the first cut, closed in the second (below): the replica line sits −25 % (ff_cold) and +34 % (ss_hot) from kT.** The line moves with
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
  cycles). **Open in the first cut, superseded by the second (below):** a run is still longer than the 45 minutes budgeted (DR11).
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
- **Open in the first cut, closed in the second (below): the ring creeps +0.044 % over the 1.5 µs after any start.** The ring deck started from the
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

## Second cut: servo monitor, six-bit pump, DTC precharge (2026-12-21)

Figures name the bench and corner that showed them; "a trial deck" means a one-off deck that the
project does not keep, so such a line gives a direction and no figure.

### Bias, pump, filter, window

- **The filter's PREH gate was 36 kΩ at 1.1 V.** Cause: standard-Vt devices at mid-rail sit near
  cut-off on both sides through body effect. Fix: low-Vt transmission gates (0.9–1.8 kΩ).
- **The first six-bit pump mismatched at code 47, 0.5 V.** Cause: a fixed 7:1 PMOS ratio and fixed
  pair tails left the dummy node 90–185 mV from VCTRL at the ends of the range. Fix: the PMOS gate's
  current is a replica of the sink built of the same device fingers (ratio 2), the transconductors
  only trim it: mismatch 0.52, 1.48, 0.57 % worst over codes 5–47 at tt, ss_hot, ff_cold (pump bench).
- **Replicas of another geometry missed the sink's ratio by 20 % and moved ±4 % over corners.**
  Cause: length ratios do not track in moderate inversion. Fix: the same fingers.
- **4/2 µm steering switches took 0.26 V of headroom at 150 µA.** Fix: 12/6 µm switches, the PFD's
  drivers three times wider.
- **After the switches widened, the pump's zero moved to −24 ps (tt) and −40 ps (ss_hot).** Cause:
  the NMOS switch conducts only above about 1.35 V. Fix: DN's pull-down at L 0.95 µm: −3.1, −5.3,
  +2.8 ps (pump bench).
- **EARLY sat 11–23 ps from the pump's zero.** Cause: unequal loads on the two flip-flops' outputs.
  Fix: a 4 fF balancing load; −3.0, −0.7, −2.8 ps (pump bench, ±3 ps resolution).
- **The window reference found a state with its PNPs off.** Cause: the reference cell has a family of
  such states and the start-up sensed the wrong node. Fix: the start-up senses the emitter node with
  a low-Vt NMOS; the bias bench fails when the reference does not start.
- **The window reference moved +170 mV over temperature and −110 mV at VDD −5 %.** Cause: its
  resistor ratio was set from a textbook VBE slope, and standard-Vt PMOS starved the pair. Fix: the
  ratio set by runs at −40, 27 and 105 °C, low-Vt 40/8 PMOS: VWHI 1.254, 1.227, 1.272 V and VWLO
  0.552, 0.540, 0.560 V (bias bench).
- **LOCKWIN's threshold spread 320 ps (ff_cold) to 677 ps (ss_hot) against 0.5 ns** (pump bench),
  and the xhigh-poly resistor of its RC left the node singular at DC (the model's voltage-dependent
  body was the node's only DC path). Fix: 13 kΩ of high poly into a low-Vt PMOS gate capacitor,
  charged by a 4 µm switch and emptied between pulses: 498, 611, 409 ps at tt, ss_hot, ff_cold
  (pump bench, 2026-12-21). Tried and dropped: a MIM capacitor (the kit's corners pair high R with
  high C, about ±30 % on paper); a standard-Vt PMOS gate capacitor (it left inversion near the
  detector's threshold at ss_hot); a PMOS-strong detector (a wider spread in a trial deck); gating
  the latch with RST and the pulse's end (a runt of about 1 V left LOCKWIN stuck at "long"); a master
  latch clocked by the pulse's end (it read the previous cycle). **Open:** −18/+23 % remains, the
  poly's own corner (+15/−14 %) and the chain's gate delays; only a delay referred to REF's period
  would remove it (`lockwin_window`).

### Monitor

- **A replica line at the ring stage's own current density could not span the corners.** Cause: the
  ring is starved lightly (starvers five times the inverter), so its delay follows its current
  weakly; x from 1 to 0.3 moved the line about 1.03× against the 1.22× the corners need (a trial
  deck). Fix: the line's diodes at about 0.2 of the ring's density; this is what leaves
  supply_sensitivity unmet (below).
- **Open: supply_sensitivity is 0.93 %/% at tt, 1.12 at ss_hot, 0.45 at ff_cold** (ring_monitor
  bench, 2026-12-21; bare ring 1.28, 1.35, 1.17; limit 0.25; with the rebuilt V–I 1.00 at tt and 0.75
  at ff_cold in the sign-off run of 56f45d5, where the bench's coarse deck lost a period measure,
  p_8, at ss_hot: open). Cause: a line starved to 0.2 of the
  ring's density has a much smaller supply sensitivity for its current slope than the lightly starved
  ring, so holding the line at kT corrects only a part of the ring's own sensitivity. Attempts so
  far: (1) the line at the ring's density, which tracks but cannot reach kT across corners (above);
  (2) the line at 0.2 density (the committed cell); (3) a trial at equal density with 12.6 µm MIM
  loads through the ring_monitor bench at tt, which gave 0.005–0.12 %/% at 50 and 55 % duty but could
  not reach kT at 45 % (x held at 1, 1.28 %/%). The trial's deck is not kept, so only the direction
  stands: tracking needs stage and replica at one density, and the corners then need a ring stage
  starved more heavily (a change to the architecture's "starved lightly"). Pending
  (`supply_sensitivity`, `supply_sensitivity_mismatch`).
- **The detector held x = 1 at ss_hot.** Cause: a free tri-state detector started in its slow state
  read a fast line as a period late. Fix: both latches cleared at each REF rise, and x clamped at
  0.25 or more so the line's edge always comes before the next REF rise.
- **The servo stalled at tt with a 20 kΩ V–I.** Cause: the servo voltage climbed until the pump's
  PMOS had no headroom. Fix: 12 kΩ.
- **The servo overshot at ff_cold.** Cause: sampling at REF's rise landed x's step while the
  launched edge was still in the line (a cycle of delay). Fix: sample while REF is low and the line
  high: per-cycle gain 0.24 (ss_hot) to 0.67 (ff_cold) (monitor_line bench).
- **The line's fraction ran above the ring's.** Cause: the PMOS copy into the line's diode at
  L 0.5 µm ran high. Fix: copies at L 1 µm.
- **Decks kicked the servo at their start.** Cause: the operating point latched the detector's SLOW
  state, which pulled the servo node tens of mV before REF's first rise. Fix: every deck starts the
  latches cleared (.ic), and the cell names its held nodes.

### Divider

- **The ff_cold miscounts were the bench's.** Cause: the bench counted FBCK rises between DIVOUT
  rises while DIVOUT came four clock-to-Q (864 ps) after its FBCK edge, and the unsettled monitor
  swept the ring's period over 650–1,413 ps; once the period fell below the delay, one FBCK edge
  crossed DIVOUT's rise and one cycle counted one long with no short one after it. Fix: the bench
  measures each cycle as the difference of two DIVOUT rises in fractional ring-edge index (a cycle
  more than a quarter period off a whole count is an error), and DIVOUT is retimed by a static flop
  on cell 0's output: 415 ps after FBCK at ff_cold (divider bench).
- **A retiming flop clocked on CKIN missed its edge at ss_hot.** Cause: its data settled 0.53 ns
  after the edge before at 1.3 GHz. Fix: clock it on cell 0's output, with data from cells 1–3.
- **The retiming flop's data path was too long at ss_hot** (the divider alone stuck at 1.31 GHz,
  divider bench). Fix: B1 drives the AOI directly; the inverter moved to the output.
- **The divider bench's ring runs cost about 3.5 s per simulated ns.** Fix: runs stop after a count
  of DIVOUT falls, the loop decks' tolerances, and the monitor held at its two extreme states (x = 1
  for the fastest ring, its clamp x = 0.25 for the slowest), which bound the servo's range.
- **The first DIVOUT rise from power-up has no fall before it** and stopped the bench. Fix: it is
  start-up and not judged.

### DTC

- **The DTC remembered the code before (DR16).** Under the new bench's memory chain at ss_hot, the
  cell of commit a34b3e8 made the edge after a step 0 → 511 1,050 ps early and 511 → 0 955 ps late.
  Cause: the D pins drove the line drivers' gates directly, about 0.5 pF on D8 with the pass-gate
  decoder, and a logic cell took several ns to swing them; the old bench's 15 ns low time and ideal
  code edges hid it. Fix: IN and the upper bits buffered, a static thermometer decoder with a driver
  per bank, a 16 µm precharge: memory 0.03–0.05 ps (DTC bench).
- **The pass-gate decoder left code memory even from buffered bits.** Cause: two pass gates into a
  0.48 pF bank left a slow tail. Fix: static gates, a driver per bank.
- **INL could not be balanced over corners with an NMOS lag** (3.25 ps at ss_hot, 4.02 ps at tt).
  Cause: the NMOS drivers' resistance lags most at ss_hot and least at ff_cold. Fix: the drivers pull
  down through high poly, which tracks the ramp's own poly, and 48 units always on flatten the S: INL
  1.74, 1.97, 1.25 ps at tt, ss_hot, ff_cold (DTC bench). This closes the open INL note above.

### Runner, tables and buffer

- **The delay tables ran 6–12 % fast.** Cause: the table decks had no junction areas. Fix: areas on
  every device of `tools/tables.py`'s decks.
- **The buffer bench printed "fails to hold low" and exited 0.** Fix: the check raises.
- **The runner never checked that an analysis ran,** and let missing vectors and garbled values
  through. Fix: `check_log` in benches/spicerun.py, with tests on canned logs.
- **The buffer's IN-to-OUT skew was 37 ps at tt.** Cause: the NAND's PMOS was only twice its series
  NMOS. Fix: 1.6 µm: 13 ps (buf bench).
- **The Makefile judged sign-off by its last line.** Fix: it exits with `signoff run`'s own status.

### Ring

- **Band 0 reached only 0.925 GHz at ss_hot, x = 1, with the first cut's stage widths.** Cause: a
  lightly starved stage is limited by its own inverters and fixed loads, while the servo needs about
  1.2 GHz bare at ss_hot to leave its 0.85 kT margin. Fix: inverter 18/0.35 over 6/0.3, starvers five
  times the inverter: 1.23 GHz (ring bench, ideal sinks, ss_hot).
- **Tuning fell to 1 % when the base current was doubled.** Cause: the summing node dropped to about
  0.95 V at ss_hot and put the V–I device in triode at VCTRL 1.3 V. Fix: base 1:1 and a 40/0.5 low-Vt
  summing diode.
- **A long low-Vt PMOS keeper on each off bank plate left band 0 at 0.58 GHz instead of 1.13.**
  Cause: its channel, about 1 pF on the MSB, tied the off plates to AC ground (a 1 MΩ poly keeper was
  refused on paper: its parasitic to substrate exceeds the LSB's MIM). Fix: the off switches' gates
  sit at VOFF, a replica bias, so each off switch sinks a set subthreshold current and the plate
  settles within about 10–60 ns: drift 0.002 % at tt, under 0.006 % at ss_hot and ff_cold over the
  last 1.5 µs of 2 µs (ring bench), against the first cut's +0.044 % creep (DR15).
- **The gate filter's MOS capacitor was drawn diode-connected**, sank the filter's current and held
  the gate at 0.51 V. Fix: drain and source to VSS.
- **VCTRL steps settled slowly in the bench (0.5 % off 6 ns after a 0.8 V step).** Cause: the gate
  diode drives 94 µm² of starver gates. Fix: the gate diodes at twice the current, one VCTRL a deck.
- **Bands read 0.15 % fast 10 ns after steps such as 7 → 8.** Cause: a turned-off bit's driver dumps
  its gate charge into VOFF (2 µA replica on 0.2 pF). Fix: a 21 µA replica on 0.8 pF, and 10 ns waits
  after steps that turn two or more bits off.
- **Band 63 at 0.5 V outran its window at ss_hot, x = 0.3.** Fix: windows sized for 6 ns periods.

- **Kvco/f ran 0.08–0.46/V over corners and put the loop's pump code at 2 at ff_cold,** below its
  0.25× floor. Cause: the degenerated pair on tails scaled with x had a fixed transconductance, so
  its gain relative to the base grew as 1/x, while the ring's own current slope also rises as x
  falls. Tried: one gain cell whose relative gain does not change with x (0.10–0.43/V, the ring's
  own slope remains); twice the fixed share in the second cell (lower gain everywhere, little change
  in the spread); xhigh-poly degeneration for its temperature coefficient (ss_hot to ff_cold ratio
  0.303 → 0.309). Fix: VCTRL sets a ratio on fixed 10 µA tails, and two gain cells near weak
  inversion apply it to x·IB_RING, the second with a fixed 20 µA beside the x-scaled share, so its
  relative gain falls with x: Kvco/f at 0.9 V 0.068–0.095/V at ss_hot, 0.109–0.151 at tt, 0.165–0.257
  at ff_cold, tuning ≥ 6.3 % (ring bench, 2026-12-21).
- **drift_pct read 0.017 % at tt while every node held still to 1 µV.** Cause: `.meas` prints six
  digits, so crossing times near 2 µs carried 10 ps steps. Fix: one trig–targ span a window; the
  earlier 0.002 % was that rounding.
- **A window 20 ns after the start read 0.6 % slow, and one 64-code deck with shorter windows read
  band 16 1.2 % slow** (tt, 55 % duty): the off plates carry the history of multi-bit steps. Fix:
  30 ns start wait, VCTRL changed at an unchanged code, two 32-code decks, windows 1.3× the period.
- **Open: band steps reach 2.95 % at ss_hot, 55 % duty** (2.71 % bypassed) against 2.5 %. A smaller
  unit capacitor is capped by the bypassed fmin at ff_cold (0.753 GHz against 0.78) and a fixed
  capacitor by fmax at ss_hot; both kept, about 2.6 % is the best a binary bank on this stage gives
  (an estimate from trial decks, not kept; `ring_steps`).

### The whole loop

- **The settling deck ran its transient twice,** the second time with no Icarus ports. Cause: a
  `.meas` beside a `.tran` in a deck that also has a `.control` section runs batch mode twice. Fix:
  analyses and measures inside `.control`.
- **With the servo's held nodes started by .nodeset, the detector latched at the operating point**
  and the ring ran 13 % slow for about 100 ns (the probe read 0.868 GHz against 0.996 GHz at tt).
  Fix: `.ic` on the servo nodes and the cleared latches, as the monitor's file names them: the probe
  read 1.0057 GHz.
- **The behavioural oscillator lost four edges in the check deck** (+0.156 %, refused by the check).
  Cause: no step ceiling in a deck of bias cells alone, so ngspice stepped over d_osc's own edges.
  Fix: a 200 ps ceiling, and the feedback path's log searched for lost or doubled edges.
- **The divider's delay read 103 ps instead of 1.107 ns,** being longer than a ring period. Fix: two
  runs at different clock periods, keeping the value both agree on.
- **Icarus saw some counted edges up to 35 ps late** where ngspice stepped back after Icarus had
  taken an event. Fix: the bench refuses a figure when such an edge falls in the judged cycles.
- **The whole deck ran at about 4,100 core-seconds a simulated µs** (a 100 ns probe at tt took
  458 s under load), against the 1,600 that the time table was built on. Causes: ngspice lowers the
  transient's trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device (here the
  modulator in Icarus), which cut its steps and added rejected ones; and the figure was read with
  eight runs sharing the machine and the operating point included. Fix: `set xtrtol=7` in the whole
  deck and the settling deck (the ring moved 0.03 % in the probe); the transistor run's own time is in
  `docs/verification.md`.
- **ff_cold's settling run ended on a steady +62 ps** (66.8 ps peak, `--demo` path, 2026-12-21)
  with the pump at code 2 (9.4 µA), where the pump's offset weighs most. Fix: the ring's V–I above
  (Kvco/f 0.22/V at the loop's point, pump code 6).
- **The transistor run began 2.2 ns off lock at tt and held ten cycles over 100 ps.** Cause: REF was
  placed on the probe's feedback edge, and the run's own operating point (another start) left the
  divider in another state. Fix: REF and PEN come from Icarus beside the modulator; REF runs at the
  probe's phase until the run's first FB rise after 30 ns, then keeps that edge's phase from the
  next free period on, and the pump starts 2 ns before (a test bench checks the aligner).
- **With FB as the aligner's input, the transistor run at ss_hot lost a REF rise and jumped 78 ps in
  one cycle, and began with an 11 mV kick on VCTRL** (loop bench, 2026-12-21: 12 cycle errors).
  Causes: in lock FB's edges fall on REF's, and d_cosim loses events that come femtoseconds apart
  (as in the settling path); and at the operating point REF's and PEN's bridges sat at mid-rail
  (their digital value unknown), which left the PFD half on. Fix: the aligner takes DIVOUT's rise and
  the DTC's own table (FB's edge estimated within the table's error), and the two bridges sit low
  while undefined.
- **Open: the transistor run at ss_hot begins with a −52 fC charge in its first cycle after PEN
  rises** (error 13 ps), which walks the loop to 232 ps before the step, and it then locks 13 ps
  early (the pump's zero at code 16), where cycles past −5 ps carry charge of the wrong sign: 19
  cycle errors (sign-off run of 56f45d5). At ff_cold a steady −0.9 fC a cycle at zero error
  (the pump's charge offset over 21.9 µA at code 6) puts the zero near +20 ps: 4 sign errors. tt: 1 sign error in the sign-off run, a cycle at +5.2 ps just short of its zero near +6.6 ps at code 10. Not yet found:
  whether the PFD, released by PEN, takes an edge from a flip-flop input that stands high, or the
  pump's dummy branch dumps charge; and the pump's charge offset at low codes (`lock_cycles`).
- **The third start's own deck stopped the tt bench.** The deck of the cells other than ring and
  monitor (the start added for ss_hot and ff_cold) stopped on "timestep too small" at its first
  point at tt, and the bench, which ran it before any start, ended with it (sign-off run of ab37684:
  `lock_typical` unmeasured). Fix (0077519): the start is made only when the first two fail, and a
  failure of its deck leaves it out.
- **The behavioural path lost FBCK edges, at ss_hot in the settling run (sign-off run of ab37684)
  and at tt in the oscillator check.** Cause: d_cosim drops an input edge that comes a few
  femtoseconds after one of the module's own output events: ngspice runs the two as one time point
  and Icarus never sees the input (an FBCK edge 21 fs after FB, whose delay T_DIV + DTC had come to
  two ring periods, lost a pair of edges twice in one cycle at tt). The step ceiling was not the cause.
  Fix: the path keeps each output 1 ps clear of its predicted FBCK edge (the last edge plus whole half
  periods), moving it by at most 2 ps and counting the moves in its log (1–2 a 6 µs run); a test
  bench (`tests/test_loop.py`) puts FB 0.3 ps before an edge and reads it 1 ps after. The settling
  run's ceiling is now the check's 200 ps.
- **The pump-sign measure read about 190 ps below the phase error** in a 0.15 µs trial of the
  transistor run at tt. Cause: it took UP's and DN's widths at mid-swing, and the two gates' edges
  differ in shape (DN's weak fall). Fix: a 0 V source in series with the pump's output in the analog
  top, and the charge it carries around each REF rise.
- **The whole deck's operating point failed by Newton, gmin and source stepping** with signoff's
  start-up settings: at tt from the first start, and at ss_hot and ff_cold from all three, and at tt
  from all three once the PFD's latch-based lock window came in (its EARLY latch sits at its
  metastable point in reset, and its flip-flops' QB nodes float at DC). The xhigh-poly resistors of
  the ring's gate filter and the PFD's lock-window RC had also left the matrix singular (both now
  high poly). Fix: `rshunt` of 10 GΩ on every node of the whole deck (100 pA a volt; on VCTRL and C1
  about 0.1 ps of static phase with the tt pump code) and 500 Newton steps; Newton alone then finds
  it at tt, and the probe converged from its first start at every corner (loop bench, 2026-12-21).
- **The band search took 11–13 core-minutes.** Its first run settled the servo with the ring beside
  it for 0.6 µs. Fix: the servo settles alone with the bias cell (its held levels do not depend on
  the ring), and the ring runs, which only rank bands and read Kvco, last 80 ns: 5–6 minutes.
- **A first-cycle charge of −52 fC at ss_hot walked the transistor run's error to 232 ps** (sign-off
  run of 56f45d5: 12 wrong-sign and 7 hold errors). Cause: the run's operating point was not one:
  the start carried the probe's ncp (0.842 V) as a .nodeset against an .ic of the settled VCTRL
  (0.798 V), two nodes that the pump's 0 V probe ties, and ngspice ended with ncp at 0 V and the
  pump's dummy node VD at 0.18 V without a message; VD's 10 pF then slewed back over microseconds and
  every pump pulse carried (C_nup + C_ndn)(VD − VCTRL) into VCTRL. Fix: no .nodeset on ncp, VD
  started from the settling run's end, and a start whose operating point breaks the 0 V probe is
  stopped and the next start tried. The loop bench at ss_hot on d7477a4 (`signoff sim`, 2026-12-21):
  first cycle −0.04 fC at −16 ps, `cycle_errors` 0 (was 19); at tt still 1 (a cycle at +5.3 ps with
  −0.04 fC, the pump's zero near +6.5 ps).

### The pump's zero at the loop's codes (2026-12-21, later)

The pump bench now measures the zero (`pump_zero_ps`) at several codes and two VCTRL levels with the
loop's REF and FB edges. On the cells of 56ac9ef it lay at 22.3 (tt), 30.0 (ss_hot) and 40.3 ps
(ff_cold) at its worst, code 5, and moved by about 25 ps from code 5 to 23.

- **The pump's dummy-node charge was taken for the cause, and is not the main one.** VD − VCTRL is
  2–7 mV, and VD held at VCTRL moved the zeros by about 3 ps. Current probes on the main switches
  (tt, 0.85 V) found the UP side losing about 1 fC a pulse whatever the code: body effect puts the
  PMOS switches' |Vt| near 0.78 V (sources at nup near 0.95 V), so they conduct only with the gate
  below about 0.2 V, and UP (the dummy's gate) starts rising before UPB gets there; nup charges in
  the gap and drains to VD over nanoseconds. DN's slow fall added a fixed length that balanced code
  23 only. Trials, none kept: fast DN fall with a strong UPB rise (the NMOS pair broke before it made
  at the pulse's end, −64 ps at code 23); symmetric overlap drivers with balancing loads (overlaps
  pulled nup and ndn 25 mV, −24/+27 ps); PMOS bodies tied to nup (+74 ps at code 5); a slow UPB rise
  (−48/−32 ps); UP = NOR(UQB, UPB) alone (+63 ps, code-independent, DN's slow fall left).
- **The zero decks stopped on "timestep too small"** at FB's edges with 10 and 8 ps step ceilings.
  Fix: the code bits on the rails, a 7 ps ceiling and one retry at 6 ps.
- **Gated switch drivers (46a2722) brought the worst zero to 15.7 / 19.2 / 11.6 ps** (tt / ss_hot /
  ff_cold; pump bench, 2026-12-21): UP = NOR(UQB, UPB), DN and DNB from cross-coupled NANDs, so each
  switch of a pair leaves only once the other's gate has switched; low-Vt nmos switches; RST's rise
  slowed (XMr5 1.2 µm) to keep the reset above 150 ps; EARLY's mutex skewed onto the zero. What is
  left follows VCTRL: DN's charge grows by about 20 ps from 0.75 to 0.95 V (code 10, tt), as the
  switches work near the rails with little overdrive and the hand-over dips ndn, which carries the
  sink bank. Trials, none kept: low-Vt PMOS switches 24/0.35 µm (+64 ps at code 10, 0.95 V: 4.7
  times the gate area on the same drivers); low-Vt NMOS switches at 24 µm (code 5 at 24 ps, ndn's
  capacitance); weaker NAND pull-downs (18.5 ps span); stronger ones with 12 µm switches (DN 28 ps
  short); faster UP rise (every zero −10 ps, span unchanged); RST pull-up 0.42 µm (reset 396 ps, near
  LOCKWIN's threshold); EARLY's mutex at 2 µm (EARLY moved 33 ps).

### Ring and ring-and-monitor benches (2026-12-21, later)

- **ring_monitor stopped at ss_hot** ("rm_coarse: measure p_8 failed", sign-off run of 56f45d5).
  Cause: its coarse windows were sized from a fixed 2.5 ns period guess, and code 63 ran 2.7 ns with
  the rebuilt V–I. Fix: windows hold two periods down to 0.5 GHz, slower codes read as below that
  floor, and later windows are sized from periods already measured.
- **The tune run read 3 % off at V_LO** (tt, code 17: 0.9572 against 0.9273 GHz). Cause: it read 6
  ns after a 0.8 V VCTRL step. Fix: one level a band on the target's side, 20 ns after a step.
- **Servo levels were taken unsettled** (ss_hot, 45 % duty, +1 %: 0.6221 V while still moving 1.4
  mV a cycle; it settles at 0.6264 V); extrapolating the approach overshot by 3.7 mV, since the
  servo steps about 0.4 mV a cycle near its level and stops. Fix: settled when its last three cycles
  lie within 1.5 mV, else run on once from its whole state.
- **A .meas rise just after its td read 11 ps early**: code 62 read 1 % slow at ff_cold bypassed and
  the bypassed overlap −100 %. Fix: every window and the drift spans measure from the second rise.
- **A 100 ps step ceiling in the ring bench's monitor decks** settled the ss_hot sinks 0.1 µA off.
  Kept at 50 ps.
- **In mismatch samples the servo deck's monitor was not the ring run's**: another device came
  before it in instance order, so the sample drew other values. Fix: cells first in every deck, bias,
  monitor, ring, then the bench's devices.
