# kanto-clock: design failures

Each design failure, with its cause and its mend, grouped by block; open ones first in each group.
Figures name the bench that showed them and, where it is recorded, the run's commit; **S** is the
sign-off run of 7e50712 (2026-12-21). A figure from a trial deck that the project does not keep
gives a direction only. The design reviews' findings are in the review table.

## The kit, its models and ngspice

- **The kit's MOSFETs default `ad as pd ps` to zero**, so a device written without them has no
  junction capacitance: the ring ran 13–15 % fast, the divider's limit read 1.8 GHz at ss_hot
  instead of 1.7, and the delay tables 6–12 % fast. Mend: every device of every cell and table deck
  carries its areas (DR14).
- **`m=` on the kit's poly resistors is ignored by ngspice** (m = 10 gave one resistor's value).
  Mend: every resistor is sized by its own L and W.
- **The xhigh-poly model has a voltage-dependent body**: a resistor of it that carries DC, or is a
  node's only DC path, can leave the node singular or at an absurd level (a bias degeneration node at
  −9.5 kV at tt, VDD +5 %; the first monitor's VR at −2.5·10⁹ V at ss_hot; the PFD's lock-window RC
  and the window ladder singular). Mend: resistors that carry DC are high poly.
- **The xhigh-poly body is noiseless in `.noise`**, which made a noise estimate 6 dB optimistic.
  Mend: high poly where noise matters.
- **pfet_01v8_lvt has no L = 0.15 µm** (the tables script crashed); its least length is 0.35 µm.
  Mend: each device has its own list of lengths in `tools/tables.py`.
- **A pull-up at L = 20 µm aborted ngspice at ss** (negative Pclm): outside the model's bins. Mend:
  L = 8 µm, with a wider pull-down on the node.
- **ngspice ignores case in names**: `XMpd` and `XMpD` gave "device already exists". Mend: distinct
  names.
- **Ideal sources that drive only gates stop a transient with "Timestep too small"** after a
  breakpoint (the band bits, BYP, VCTRL; KLU, gmin, abstol, xmu, itl4, a 10 ps step and 100 Ω in
  series all failed). Mend: 10 kΩ to each rail on such sources, 0.5 ns VCTRL ramps, one retry with a
  17 ps step ceiling.
- **A `.meas` rise just after its `td` reads up to 11 ps early**, and `.meas` prints six digits
  (10 ps steps on crossings near 2 µs). Mend: windows measure from the second rise after their
  start, and spans are one trig–targ each.
- **A deck with `.control` and a `.meas` beside `.tran` runs its transient twice**, the second time
  without Icarus ports. Mend: analyses and measures inside `.control`.
- **Icarus cannot start twice in one ngspice process**: a second `tran` gave a silent wrong result
  (d_cosim drove zeros). Mend: one transient a process; the runner fails on the warning
  "mismatched XSPICE/co-simulator input counts".
- **d_cosim drops an input edge that comes femtoseconds after one of its module's own output
  events** (lost FBCK edges in the settling path; a lost REF rise in the transistor run). Mend: the
  settling path keeps each output 1 ps clear of its predicted FBCK edge (a test bench covers it);
  the transistor run's aligner takes DIVOUT's rise, not FB's.
- **ngspice sets trtol 1 for the whole circuit once it holds an XSPICE device**, which slowed the
  whole deck about 1.5×. Mend: `set xtrtol=7` in the whole and settling decks.
- **d_cosim's Icarus shim prints "Error: time reversal"** when ngspice rejects a step after Icarus
  took an input event. It moves nothing measured (feedback period within 2.5 ps of 20 ns around an
  ideal oscillator); the runner accepts exactly that line.
- **XSPICE bridges and d_cosim default to 1 ns delays**, which put the reset P 0.6–3 ns late. Mend:
  1 ps delays, and the flip-flops' clock-to-output modelled in the wrapper.

## Bias cell

- **Open (DR30): the core may leave saturation at ss, 1.71 V, −40 °C**: its standard-Vt PMOS pair
  gains about 0.22 V of threshold from hot to cold (the review's estimate). The bias bench runs the
  three corners only.
- **The start-up device sank 0.53 µA from VBP in normal running**: its node sat at 0.63 V with a weak
  pull-down. Mend: W = 4 µm; the node sits below 20 mV.
- **VREF sat 27 mV low**: 760 Ω of enable switch in series with the string's top. Mend: a 10 µm
  switch and a shorter top resistor.
- **Start-up took 12.8–14.8 µs**, longer than the sequencer's 10 µs BIAS state: two 13 pF filters
  and 0.25 V of degeneration on a 10 µA core. Mend: one shared gate filter (11.5 pF) for IB_RING and
  IB_MON and 0.2 V of degeneration: 3.6–6.3 µs over the corners (bias bench).
- **A false 0.5 % step in IB_RING when FAST fell at ff_cold**: trapezoidal ringing with a 0.5 µs
  step ceiling. Mend: a 20 ns ceiling and 1 µs averages in the bench.
- **The constant-gm copy for IB_CP left Icp·R1 −15/+17 % over corners.** Mend: IB_CP is a copy of
  the window reference's current (ΔVBE/R0 + VBE/R1 in R1's high poly): Icp·R1 within −2.2/+1.5 %
  (bias bench at 28a33ad).
- **The window reference could start with its PNPs off**: its start-up sensed the wrong node. Mend:
  it senses the emitter node through a low-Vt NMOS, and the bias bench fails when the reference
  does not start.
- **The window thresholds moved +170 mV over temperature and −110 mV at VDD −5 %**: a resistor
  ratio set from a textbook VBE slope, and standard-Vt PMOS starving the pair. Mend: the ratio set
  by runs at −40, 27 and 105 °C, low-Vt 40/8 PMOS: VWHI 1.227–1.272 V, VWLO 0.540–0.560 V (bias bench
  at 6c180ee).
- **The filter resistor's own noise is missing from `.noise`** (estimated ≤ −135 dB/Hz at 10 kHz,
  about 0.5 ps): the model adds it.

## PFD

- **LOCKWIN's window closed at ss, 1.71 V, 105 °C with low R and C** (none on either side) and on the
  FB-first side at ss, 1.71 V, −40 °C; at the CI corners it was 125–175 ps (pump bench before the
  mend). Cause: the RC was charged over the whole OR pulse, so its threshold, set by the poly, had to
  exceed the reset pulse, set by the transistors, and the window was the small difference of two
  quantities that move apart at slow transistors with low poly. Mend: the RC charges only while one
  flip-flop alone is set (from wn's fall to nr1's fall, through a transmission gate at the capacitor),
  holds through the reset, and trips near VDD/2, so it times |FB − REF| and not the reset: 195–345 ps
  at the CI corners and the crossings (pump bench at c719426). Attempts on the way, not kept: a pmos in
  series at the supply gated by NOT nr1 (the charge left on its nodes and its slow turn-off gave
  60–90 ps, and the FB side stayed closed at ss, 105 °C, low R and C); an nmos pass alone with a
  trip near Vtn (charging stalled near VDD − Vtn, the window over 500 ps at ss). Earlier forms of
  the absolute threshold and their faults: a long-L inverter delay (300 to over 700 ps); a weak
  long-L driver that lost to the latch's feedback (LOCKWIN stuck at 1; mend: the feedback inverter
  is the weak one); an xhigh-poly RC (singular at DC); a MIM capacitor (high R with high C at the
  kit's corners); a standard-Vt gate capacitor (it left inversion near the threshold at ss_hot);
  gating the latch with RST (a runt of about 1 V left LOCKWIN stuck); a master latch clocked by the
  pulse's end (it read the previous cycle).
- **The reset pulse was 750, then 400 ps**: a long-L delay inverter, four gates in the reset path
  and gates too small for their wire loads. Mend: a two-gate reset path with larger devices. The
  UP port's pulse was then 141 ps at ff_cold; with the gated drivers and a slower RST rise the
  shortest reset at the pump's ports is 172 ps (ff_cold, S).
- **EARLY sat 11–23 ps from the pump's zero**: unequal loads on the two flip-flops' outputs. Mend:
  a 4 fF balancing load and the mutex skewed onto the zero: +5.1, −2.3, +3.3 ps (pump bench at
  46a2722); the logic servos EARLY's trim to the zero (second review, case 2), though the PFD has no
  trim input yet (`pfd_early_trim`).

## Charge pump

- **Open (DR28, DR38): the pump's zero lies 15.7, 19.2 and 11.6 ps off at its worst code and VCTRL**
  (tt, ss_hot, ff_cold, S; row ±2.5 ps). Cause: the switches work near the rails with little
  overdrive (body effect puts the PMOS switches' |Vt| near 0.78 V), so the logic's make-before-break
  is break-before-make at the devices; DN's charge grows with VCTRL (about 20 ps from 0.75 to 0.95 V
  at code 10, tt), and the hand-over dips ndn, which carries the sink bank's capacitance. Mend
  planned: cascoded banks steered at their gates (`pump_zero`, `pump_cascode`). The gated switch
  drivers (each switch of a pair leaves only once the other's gate has switched), low-Vt NMOS
  switches and a slower RST rise brought the worst from 22.3, 30.0, 40.3 ps. Tried and dropped
  (trial decks): a fast DN fall with a strong UPB rise (−64 ps at code 23); symmetric overlap
  drivers with balancing loads (−24/+27 ps); PMOS bodies tied to nup (+74 ps at code 5); a slow UPB
  rise; UP = NOR(UQB, UPB) alone (+63 ps); low-Vt PMOS switches 24/0.35 µm (+64 ps at code 10,
  0.95 V); low-Vt NMOS switches at 24 µm (ndn's capacitance); weaker and stronger NAND pull-downs; a
  faster UP rise (every zero −10 ps, span unchanged); RST pull-up 0.42 µm (reset 396 ps, near
  LOCKWIN's threshold); EARLY's mutex at 2 µm (EARLY moved 33 ps).
- **The pump bench stopped with "Timestep too small"** when REF and FB edges came exactly together
  (the symmetric EARLY element had no solution to converge to), and in the zero decks at FB's edges
  with 10 and 8 ps ceilings. Mend: both edges built from the same numbers, no sweep phase exactly
  zero; the code bits on the rails, a 7 ps ceiling and one retry at 6 ps.
- **The dummy node's charge is not the zero's main cause**: VD − VCTRL is 2–7 mV, and VD held at
  VCTRL moved the zeros by about 3 ps; current probes found the UP side losing about 1 fC a pulse.
- **10 fC a cycle at zero phase (about 140 ps of offset) in the first pump**: UP's dummy edge led
  UPB by about 70 ps, leaving both PMOS switches off so the source node spiked. Mend then:
  edge-skewed final inverters; superseded by the gated drivers.
- **After the switches widened to 12/6 µm, the zero moved to −24 ps (tt) and −40 ps (ss_hot)**: the
  NMOS switch conducts only above about 1.35 V. Mend then: DN's pull-down at L 0.95 µm; superseded.
- **4/2 µm steering switches took 0.26 V of headroom at 150 µA.** Mend: 12/6 µm switches, the PFD's
  drivers three times wider.
- **One five-transistor amplifier cannot buffer the dummy node over VCTRL 0.5–1.3 V at 1.71 V**: one
  input pair cannot span the range. Mend: a two-sided current-output pair into the PMOS source's
  diode, the dummy node the loop's only high-impedance node.
- **The first six-bit pump mismatched at code 47, 0.5 V**: a fixed 7:1 PMOS ratio and fixed tails
  left the dummy node 90–185 mV from VCTRL. Mend: the PMOS gate's current is a replica of the sink
  in the same device fingers, trimmed by small transconductors: mismatch at most 1.63 % (S).
- **Replicas of another geometry missed the sink's ratio by 20 % and moved ±4 % over corners**:
  length ratios do not track in moderate inversion. Mend: the same fingers.
- **A lone UP pulse read 8 % high**: the 2.5 pF dummy capacitor drooped. Mend: 10 pF (2.5 % on a lone
  3 ns pulse; lone pulses occur only while acquiring).

## Filter and window comparator

- **PRE settled C1 in 5–12 µs from VREF's 6 kΩ source.** Mend: VREF's and VREFH's source at most
  4.73 kΩ (S).
- **The PREH gate was 36 kΩ at 1.1 V**: standard-Vt devices at mid-rail sit near cut-off through
  body effect. Mend: low-Vt transmission gates (0.9–1.8 kΩ).
- **VHI's threshold moved ±59 mV with VDD as a fraction of the supply.** Mend: thresholds from the
  bias cell's supply-independent reference (Bias cell, above).

## Ring

- **Open (DR23): the ring is starved too lightly for the monitor to compensate it.** A fit of its
  period against x gives 1.084 + 0.112/x ns at tt, so 9 % of the period follows its current; supply
  sensitivity is 1.00, 1.10, 0.75 %/% at tt, ss_hot, ff_cold against 0.25 (S). Light starvation was
  chosen for flicker; the mend planned is a stage whose delay is mostly set by its current, with its
  flicker held by the starvers' area (`supply_sensitivity`, `ring_starving`).
- **Open: band steps reach 2.95 % of f at ss_hot, 55 % duty (2.71 % bypassed), against 2.5 %.** A
  smaller unit capacitor is capped by the bypassed fmin at ff_cold (0.753 GHz against 0.78), a fixed
  capacitor by fmax at ss_hot; a binary bank on this stage reaches about 2.6 % with both kept
  (trial decks; `ring_steps`).
- **Open (DR36): Kvco/f at 0.9 V is 0.068–0.095/V at ss_hot and 0.165–0.257 at ff_cold** (ring bench
  at 61ee089), which puts the pump code between 5 and 23, ff_cold on the code-5 floor
  (`pump_code_range`). The first V–I, a degenerated pair on tails scaled with x, gave 0.08–0.46/V:
  its gain relative to the base grew as 1/x while the ring's own current slope also rises as x
  falls; with it ff_cold's settling run ended on a steady +62 ps at pump code 2. Mend: VCTRL sets a
  ratio on fixed 10 µA tails, and two gain cells near weak inversion apply it to x·IB_RING, the
  second with a fixed 20 µA beside the x-scaled share. Tried: one gain cell whose relative gain does
  not change with x (0.10–0.43/V); twice the fixed share (little change in the spread);
  xhigh-poly degeneration (ss_hot/ff_cold ratio 0.303 → 0.309).
- **The ring crept +0.044 % over 1.5 µs after any start**, which put the locked error near 55.8 ps
  at tt: the off bits' bottom plates floated on their switches' junctions (the creep grew with the
  number of off bits; with 10 MΩ to ground it vanished, trial deck). A long low-Vt PMOS keeper on
  each plate tied them to AC ground (band 0 at 0.58 GHz instead of 1.13), and a 1 MΩ poly keeper's
  parasitic exceeds the LSB's MIM. Mend: the off switches' gates sit at VOFF, a replica bias, so each
  sinks a set subthreshold current: drift at most 0.0034 % (S; DR15).
- **The ring's bias noise was over its 2 ps budget** (6.7 ps by DR12's estimate): the bias cell's
  output mirror lies after its own filter. Mend: the ring filters its own copy of IB_RING on the
  copy's gate (2 µs); the jitter term comes with the model.
- **The V–I gave no tuning** (its PMOS diode node at 0.26–0.5 V): a standard PMOS diode needs 1.3 V
  of source-gate voltage. Mend: low-Vt PMOS diodes.
- **The first ring stuck near 1.05 GHz with 1 % of tuning or less**: a weak standard PMOS and heavy
  self-loading. Mend: low-Vt PMOS at 0.35 µm.
- **Band 0 reached only 0.925 GHz at ss_hot, x = 1**: a lightly starved stage is limited by its own
  inverters and fixed loads, and the servo needs about 1.2 GHz bare there. Mend: inverter 18/0.35
  over 6/0.3, starvers five times the inverter: 1.23 GHz (ring bench, ideal sinks, ss_hot).
- **Tuning fell to 1 % when the base current was doubled**: the summing node dropped to about
  0.95 V at ss_hot and put the V–I device in triode at VCTRL 1.3 V. Mend: base 1:1 and a 40/0.5
  low-Vt summing diode.
- **Tuning was 5.0–5.7 % with the first V–I resistor**: xhigh poly drawn for 45 kΩ is 58 kΩ at tt.
  Mend: high poly, sized for its own sheet value.
- **3 fF of wire load on the bank's switch nodes broke the binary weights** (LSB at 42 % of its
  weight): a fixed capacitor in series with an off bit's MIM. Mend: none there; the bottom plate
  sits on the switch's drain, with no route to load.
- **VCTRL steps settled slowly (0.5 % off 6 ns after a 0.8 V step)**: the gate diode drives 94 µm²
  of starver gates. Mend: the gate diodes at twice the current.
- **The gate filter's MOS capacitor was drawn diode-connected** and held the gate at 0.51 V. Mend:
  drain and source to VSS.
- **A turned-off bit's driver dumps its gate charge into VOFF** (bands 0.15 % fast 10 ns after steps
  such as 7 → 8). Mend: a 21 µA replica on 0.8 pF.

## Monitor

- **Open (DR23): supply_sensitivity misses** (1.00, 1.10, 0.75 %/% at tt, ss_hot, ff_cold; 0.96–1.02
  in the five mismatch samples; S). Cause: the line runs at 0.2 of the ring stage's current density,
  so that x can span the corners, and a line starved that far has a smaller supply sensitivity for
  its current slope than the lightly starved ring; holding it at REF's half period corrects only part
  of the ring's. Three attempts: the line at the ring's density, which moved only 1.03× for x from
  1 to 0.3 against the 1.22× the corners need; the line at 0.2 density (the cell); equal density
  with 12.6 µm MIM loads, which tracked (0.005–0.12 %/% at 50 and 55 % duty, tt) but could not reach
  its target at 45 % (x held at 1, 1.28 %/%). The last two are trial decks.
- **Open: the servo rails at crossings of supply and temperature** (servo bench at 92fa6bc): at ss,
  1.71 V, −40 °C and REF 45 % it sits at x = 1 (0.998), and at its sinks' limit at ff, 1.89 V,
  105 °C (margin 0.001), tt, 1.89 V, 105 °C and ff, 1.71 V, 105 °C (0.004); there the ring runs on a
  fixed bias (`servo_crossings`). Cause: IB_MON comes from the constant-gm core and moves against the
  line's need (low where the stages are slow and cold, high where they are fast and hot), while x spans
  0.25–1 of it. Three attempts, none kept: (1) the sinks' limit at 0.9 IB_MON with the V–I at 10 kΩ:
  every hot crossing inside, ss, 1.71 V, −40 °C still at x = 1 at 45 %, and a start at the limit no
  longer captured, since the line at 0.1 IB_MON takes about 28 ns at ff_cold, over a REF period, so
  its late edge read as fast and the servo ran to its top (the model bench's monitor, started at
  0.6 VDD, settled at 1.85 V at ff_cold); (2) that and the line's loads at 7.5 µm: all fifteen corners
  inside (least margin 0.039), with the same capture fault; (3) the 7.5 µm loads alone: ss, 1.71 V,
  −40 °C inside (0.063), five hot crossings at the limit (0.0006–0.008). A line current that follows
  the stages' need, or a detector that captures a line slower than a period, would allow both ends.
- **Open (DR31): the settled servo may alternate from cycle to cycle** (the review read ±0.3–0.7 mV
  at ff_cold, a 25 MHz FM of −44 to −30 dBc by estimate).
- **The detector held x = 1 at ss_hot**: a free tri-state detector started in its slow state read a
  fast line as a period late. Mend: both latches cleared at each REF rise, and x clamped at 0.25 or
  more so the line's edge comes before the next REF rise.
- **The servo stalled at tt with a 20 kΩ V–I**: the servo voltage climbed until the pump's PMOS had
  no headroom. Mend: 12 kΩ.
- **The servo overshot at ff_cold**: sampling at REF's rise landed x's step while the launched edge
  was still in the line. Mend: sample while REF is low and the line high: per-cycle gain 0.24
  (ss_hot) to 0.67 (ff_cold) (monitor_line bench).
- **The line's fraction ran above the ring's**: the PMOS copy into the line's diode at L 0.5 µm ran
  high. Mend: copies at L 1 µm.
- **Decks kicked the servo at their start**: the operating point latched the detector's SLOW state.
  Mend: every deck starts the latches cleared (.ic); the cell names its held nodes.
- **With its held nodes started by .nodeset, the detector latched at the operating point** and the
  ring ran 13 % slow for about 100 ns. Mend: `.ic` on the servo nodes and the cleared latches.
- The proportional monitor that the servo replaced failed so (DR13): its replica line sat −25 %
  (ff_cold) and +34 % (ss_hot) from its target and its pair saturated; its reference sample fell in
  the integration (an inverted tap; g = 0.25); its charge current was 30 µA against 50 µA of
  discharge (gate references that ignored three switch drops); a zero-error offset of +38 mV from
  turn-on kicks and the line's lag (mended by correlated double sampling); BYP gave −0.84 through an
  NMOS switch that was off (mended by a PMOS switch); its held nodes VR, HOLD and VRS settled over a
  microsecond after any start, which slowed the ring 7 %, made the first whole-loop run slip, and
  left the lock row at 885 ps at tt (sign-off run of c14c586).

## Divider

- **The divider stopped at the ring's fastest setting at ss, 1.71 V, −40 °C** (band 0, 1.3 V,
  1.604 GHz): 8 DIVOUT cycles, then none (divider bench through `make crossings`, cells of 233938f);
  alone it counted at 1.35 GHz and stopped at 1.5. Cause: at −40 °C the ring runs faster than at
  105 °C, while cell 1, a static master-slave cell of minimum devices clocked at up to CKIN/2, could
  not toggle at 0.8 GHz at 1.71 V, and cell 0's TSPC output stage swung q1b to 1.2 V only. Mend:
  cell 1 at twice every width (`mmd_cell_x2`), cell 0's q1 driver at twice its width for that load,
  and cell 0's second and third stages 1.5–2× wider in both flip-flops; alone the divider then
  counts at 1.8 GHz at ss, 1.71 V, −40 °C. Tried first: cell 1 and the driver alone (errors from
  1.6 GHz, the TSPC's q1b weaker still under the driver's gate), and cell 1 alone (stopped at 1.6 GHz).
- **The static flip-flops never switched** (master node near 0.7 V): the NOR's pull-up through the
  transmission gate could not overpower an always-on weak keeper. Mend: clocked feedback inverters.
- **A retiming flop clocked on CKIN missed its edge at ss_hot** (data settled 0.53 ns after the edge
  before, at 1.3 GHz). Mend: DIVOUT retimed on cell 0's output with data from cells 1–3, B1 driving
  the AOI directly: 415 ps after FBCK at ff_cold (divider bench, run not recorded); 0 errors at
  every corner (S).
- **Miscounts at ff_cold in the fast setting were the bench's**: it counted FBCK rises between
  DIVOUT rises while DIVOUT came 864 ps after its FBCK edge and the unsettled monitor swept the ring's
  period over 650–1,413 ps. Mend: each cycle measured as the difference of two DIVOUT rises in
  fractional ring-edge index.
- **The divider bench's operating point hung or fell back to the transient one** at ss_hot and
  ff_cold (it depends on where the ring node is held; the monitor's slow nodes floated). Mend: the
  deck starts the monitor's slow nodes by .ic, tries a few holds, and drops a trial that falls back.
- **Converged decks were refused**: a kit resistor model prints "Error: ... out of range for ^" while
  converging. Mend: the bench accepts a deck whose only error line is that one and whose analysis ran
  to its end.
- **The bench's ring runs cost about 3.5 s per simulated ns.** Mend: runs stop after a count of
  DIVOUT falls, and the monitor is held at its two extremes (x = 1, and its clamp 0.25) in place of
  the servo (`divider_monitor`).
- **DIVOUT's first rise from power-up has no fall before it** and stopped the bench. Mend: it is
  start-up and not judged.

## DTC

- **Open (DR29): at ss, 1.71 V, −40 °C the INL is one concave bow of 14.5 ps** (the review's decks;
  1.97 ps at ss_hot, S): the poly RC lag that cancels the input inverter's bow is fitted at three
  corners, and cold raises the thresholds while the poly does not follow (`dtc_crossings`).
- **The DTC remembered the code before (DR16)**: with the loop's timing a step 0 → 511 moved the
  next edge 1,050 ps early at ss_hot. The D pins drove about 0.5 pF of line-driver gates through a
  pass-gate decoder, and the old bench's 15 ns low time hid it. Mend: IN and the upper bits buffered,
  a static thermometer decoder with a driver per bank, a 16 µm precharge: memory at most 0.050 ps (S).
- **INL of 15–20 ps (a concave bow)**: a slow ramp makes an inverter's delay grow less than in
  proportion. An NMOS lag could not balance it over corners (3.25 ps at ss_hot, 4.02 at tt); positive
  feedback on the ramp node made it worse (19 ps). Mend: line drivers pull down through high poly,
  which tracks the ramp's own poly, and 48 units always on flatten the S: INL at most 1.97 ps (S).
- **Base delay 1.2 ns at tt and 3.4 ns at ss_hot**: a load unit whose off capacitance was 0.40 of its
  on one, and a slow restoring inverter. Mend: a 0.42/0.8 µm unit and skewed restoring inverters.
- **A corner spread near 1.9× was feared** (MIM ±25 %, poly ±15 %, MOS pull-down about 2×). Mend: a
  poly-resistor ramp into gate-oxide loads: range ratio ss_hot/ff_cold 1.23 (S).
- **+2.2 ps DNL at codes 63 → 64 at ss_hot in the first DTC**; its cause was not found. The rebuilt
  DTC's DNL is 0.41–0.52 ps (dtc bench, run not recorded).
- **The first DTC bench stopped with "Timestep too small"**: a 10 ps step ceiling and 100 ps code
  edges. Mend: 1 ns code edges, trtol = 1, reltol = 1e-4; per-code error under 0.8 ps against a 2 ps
  reference run.

## Output buffer

- **The rise was slower than the fall (75.6 ps at ss_hot)**: PMOS only twice the NMOS. Mend: about
  2.6×: 62.7 ps (S).
- **IN-to-OUT skew 37 ps at tt**: the NAND's PMOS only twice its series NMOS. Mend: 1.6 µm: 13 ps
  (buf bench at 0349005).

## Modulator

- **The first phase check required a zero mean error and failed on correct RTL**: periodic residues
  (α = ½, 0.3) have a rounding mean of −0.125 LSB. Mend: the check bounds every edge's error.
- **The rounding term was written `(a + 1) << n`**: `+` binds tighter than `<<`. Mend:
  `a + (1 << n)`, found before the first run.

## Logic

- **Open: eight gains near an integer ratio** give −27.8 against −48.3 dBc with one gain (model test,
  an expected failure): the one gain that is averaged while learning is not in the loop and wanders,
  and the load after learning puts it into all eight (``lms_eight_gains``).
- **Eight gains did worse than one against a bowed DTC**: 5.0 against 2.7 ps of error pattern (logic
  bench at 5ccccba); a trial that updated only the segment holding the residue, not kept, was worse still. Cause: a sign-sign step gives a full
  vote to a basis that hardly moves, so the gains of segments the residue seldom crossed walked, and
  wider with the coarse steps. Mend: each gain learns by the size of its basis's deviation, in an
  accumulator with 11 fraction bits: 1.30 and 1.89 against 5.15 and 4.50 ps with one gain at N 18.05
  and 19.7 (508be63).
- **Open: a preset gain 50 % off near an integer ratio stays off (DR8 at 0.8005 and 0.9995 GHz).**
  Near an integer the gain is held (second review, case 3); with PRESET_EN nothing is learnt, and
  learning at the learning fraction takes 4,096 updates (82 µs), beyond the 20 µs lock time.
- **The learning average left G about 2 LSB off**, so a 2 ps and an 8 ps bow gave spurs 9.4 dB apart
  rather than 12 (model test, then an expected failure): each bow is learnt to its own gain. With
  KCAL's code at the loop's own VCTRL (issue 35) the same test gives 12.1 dB (G learnt 2773 and 2759),
  and it passes; the gains still differ by 14 codes between the bows.
- **A 50 % gain error took 1,200 updates at one LSB an update**, beyond the lock time (DR8). Mend: the
  step is MU·8, ·4 and ·2 for 128 updates each after a load; LOCK came at cycles 205–223 (logic bench at 508be63).
- **EARLY's trim of ±63 codes (31.5 ps) could not take a 40 ps offset** (model test). Mend: 8 bits,
  ±63.5 ps, the review's 50 ps flip-flop offset inside it.
- **The search compared a DIVOUT count with 256·N**, as if it counted VCO cycles; DIVOUT divides by N,
  so the target is 256. Found in the sequencer's first cut against its stand-in.
- **256-cycle counts picked the farther of two bands** at 34, 23 and 43 of 201 targets (tt, ss_hot,
  ff_cold), up to 5.5 MHz farther. Mend: the two last bands compared on 2,048-cycle counts, the
  chosen one's count reused by KCAL; 13 targets within 0.56 MHz of a tie remain, which no 2,048-cycle
  count can separate.
- **KCAL's constant was written 10696**; `model/kcal.py` rounds to 10695. Mend: the sequencer's test
  compares them.
- **A slip set LOL only in LOCKED**, but LOCK falls at the first LOCKWIN miss, cycles before a slip can
  come, so REF 10 % fast never set LOL. Mend: a slip is a loss of lock once the loop has locked in
  that acquisition.
- **MISO changed on SCLK's fall as seen through two flops**, two to three REF cycles late, which at
  REF/4 lands on the next rising edge. Mend: MISO changes on the synchronised rising edge.
- **Outputs of the DIVOUT domain were unknown after reset while DIVOUT was still** (the ring off in
  OFF), since the modulator and the lock detector reset synchronously. Mend: the top's own flops
  reset asynchronously, and the modulator's and the lock detector's outputs are gated until the
  domain has run (reset test).
- **At an integer ratio (FRAC = 0) the LMS walked G by EARLY alone**, up to 4095 from 2400 at N = 16
  with EARLY high, or to 0 from 1920 at N = 20 with it low, and then FAIL with CALFAIL. Cause: the
  sequencer ran the LMS at FRAC = 0, where the residue is zero at every fall; its mean starts at
  mid-range and decays over about 640 updates, so sign(r − r̄) is −1 throughout and each geared step
  follows EARLY's sign, which is one-sided in lock while EARLY's decision point is off the pump's zero
  (the PFD has no trim input). Mend: at FRAC = 0 the sequencer holds the gain at its load (D is 0
  whatever G), in `rtl/kanto_seq.sv` and in `model/lms.py`'s `holds`. Logic bench: cold starts at
  0.80 and 1.00 GHz at ff_cold with EARLY 30 ps off either way and a PFD without trim left G 655,
  3905, 191 and 3201 before the mend, and LOCKED with G at 2400 and 1920 after it.
- **A DTC short of a VCO period showed LOCK before CALFAIL**: the gain sat at its rail with the error
  inside LOCKWIN. Mend: no LOCK while the LMS holds a gain at a rail.

## Power-up run

- **The whole deck from 0 V stopped in OFF at REF's 36th fall** (timestep too small, about 0.96 µs),
  with REF a PULSE source, whatever its phase, without the logic, with KLU, gear, gmin 1e-10 or itl4
  100, without the pump's meter, and with REF driving neither the PFD nor the monitor. Cause: a PULSE
  corner's breakpoint cuts the step and the integration order. Mend: REF a smooth source (tanh of a
  sine, the same mid-swing rises and 40 ps edges) with no breakpoints; the run went on past 16 µs
  (f640474).

## Loop bench and whole-loop runs

- **Open: cycles near the pump's zero carry charge of the wrong sign**: 5 at ss_hot (−7.0 to −10.9
  ps) and 2 at ff_cold (+6.5 and +12.0 ps), none at tt (loop bench at 3d50951). Cause: the loop
  holds at the pump's zero, about −11 ps at ss_hot and +14 to +20 ps at ff_cold at the loop's codes,
  and cycles between 5 ps and the zero count as wrong sign (`lock_cycles`, `pump_zero`; DR28).
- **The transistor run drifted 2.4–4.4 ps a cycle before its step** at every corner. Cause: the
  probes read the ring over 50–100 ns, while the monitor's held level was still settling again in
  the whole deck (+1.5 mV and +0.03 % over the first 100 ns at tt); the same cause put ff_cold's
  hand-off 0.026 % off. Mend: probes read 150–250 ns, a second probe at the fit's VCTRL sets the
  oscillator with the whole deck's own slope, REF is placed from FB's edge in the hand-off probe
  (the transistor run's own deck with the pump off) and the settling run's mean error, and the
  hand-off is checked within 0.02 % (DR27). Drift now −0.55, −1.20, +0.42 ps a cycle.
- **A D change was lost at ss_hot and FB jumped 79 ps in the last cycle**: d_cosim dropped a D
  update that fell within a picosecond of a REF edge the Icarus module drove. Mend: REF and PEN are
  the deck's own PWL sources; the module keeps REF's times only to log its accumulator. Since then
  the transistor run takes 5.4–5.8 core-minutes for its 1.0 µs (loop bench at 3d50951, against
  26.8–32.1 in the sign-off run of 7e50712); that change's share of the speed-up is not isolated.
- **A run ended 0.4 ps short of its stop** and the new stop check refused it: the deck printed its
  stop to six digits. Mend: decks state times to the femtosecond.
- **The settling run's FB edge as the whole deck's own ramp** (a trial) moved the settling run's
  equilibrium by −12, −6 and −4 ps and left the counts no better (cycle errors 0/6/4). Mend: the
  20 ps ramp kept; the loop's pull toward its zero over ten cycles is weak, so neither start is
  shown to be the equilibrium itself.
- **A first-cycle charge of −52 fC at ss_hot walked the run's error to 232 ps** (sign-off run of
  56f45d5: 19 cycle errors). Cause: a .nodeset of the probe's ncp against an .ic of another VCTRL,
  two nodes that the pump's 0 V probe ties, left ncp at 0 V and VD at 0.18 V without a message; VD's
  10 pF then slewed back over microseconds. Mend: no .nodeset on ncp, VD started from the settling
  run's end, and a start whose operating point breaks the probe is refused.
- **The transistor run began 2.2 ns off lock at tt**: REF was placed on the probe's feedback edge,
  and the run's own operating point left the divider in another state. Mend: REF and PEN come from
  Icarus beside the modulator, aligned once to the run's own DIVOUT rise and the DTC's table (an
  estimate of FB; DR27 measures it instead).
- **REF's and PEN's bridges sat at mid-rail at the operating point**, which left the PFD half on and
  kicked VCTRL 11 mV at t = 0. Mend: both bridges sit low while undefined.
- **The pump-sign measure read about 190 ps below the phase error**: it took UP's and DN's widths at
  mid-swing, and the two gates' edges differ in shape. Mend: the charge through a 0 V meter between
  pump and filter, around each REF rise (the meter now belongs to the bench's deck, DR33).
- **The whole deck's operating point failed by Newton, gmin and source stepping** (the EARLY latch at
  its metastable point in reset, floating flip-flop QB nodes, xhigh-poly resistors). Mend: `rshunt`
  of 10 GΩ on every node (about 0.1 ps of static phase at the tt pump code), 500 Newton steps, each
  run started from the run before, and a start whose log shows the transient fall-back is stopped and
  the next start tried.
- **Every whole-loop run started 25 ps off**: REF's delay starts its 50 ps rise, which crosses VDD/2
  25 ps later. Mend: REF's delay is the feedback edge less half its rise.
- **The loop decks ran every corner at 1.8 V**: each set `.param vdd=1.8` after the corner's header,
  and ngspice takes the later definition. Mend: vdd from the header only.
- **The settling run's behavioural oscillator lost four edges (+0.156 %)** with no step ceiling, as
  ngspice stepped over d_osc's own edges. Mend: a 200 ps ceiling, and a check before every settling
  run that refuses a lost or doubled edge or a period more than 0.01 % off its table.
- **The divider's delay read 103 ps instead of 1.107 ns**, being longer than a ring period. Mend: two
  runs at different clock periods, keeping the value both agree on.
- **Icarus saw some counted edges up to 35 ps late** where ngspice stepped back after Icarus took an
  event. Mend: the bench refuses a figure when such an edge falls in the judged cycles.
- **The band search took 11–13 core-minutes** with the servo settled beside the ring. Mend: the servo
  settles alone with the bias cell and the ring runs last 80 ns: 5–6 minutes.
- **The third start's own deck stopped the tt bench** ("timestep too small"; the sign-off run of
  ab37684 had no `lock_typical`). Mend: that start is made only when the first two fail, and a
  failure of its deck leaves it out.
- **Decks run one at a time (KANTO_JOBS=1) passed the ring and divider benches' time-outs** (the CI
  run of 419f46d failed). Mend: decks side by side again, block benches at nice 10 so the whole-loop
  runs keep their cores, time-outs that allow for it.

## Ring and ring-and-monitor benches

- **ring_monitor's coarse windows were sized from a fixed 2.5 ns period guess** and stopped at ss_hot
  ("measure p_8 failed") once code 63 ran 2.7 ns. Mend: windows hold two periods down to 0.5 GHz,
  slower codes read as below that floor.
- **Reading a band 1.3 ns after a step, or 6 ns after a 0.8 V VCTRL step, reads it up to 3 % off.**
  Mend: 4 ns waits in the band table; one VCTRL level a band on the target's side, read 20 ns after
  a step.
- **A window 20 ns after the start read 0.6 % slow, and a 64-code deck band 16 1.2 % slow**: off
  plates carry the history of multi-bit steps. Mend: a 30 ns start wait, VCTRL changed at an
  unchanged code, two 32-code decks, windows 1.3× the period, 10 ns waits after steps that turn two
  or more bits off, windows sized for 6 ns periods.
- **Servo levels were taken unsettled** (ss_hot, 45 % duty: 0.6221 V still moving 1.4 mV a cycle;
  it settles at 0.6264 V); extrapolating the approach overshot by 3.7 mV. Mend: settled when its last
  three cycles lie within 1.5 mV, else run on once from its whole state.
- **A 100 ps step ceiling in the ring bench's monitor decks** settled the ss_hot sinks 0.1 µA off.
  Mend: 50 ps.
- **In mismatch samples the servo deck's monitor was not the ring run's**: another device came first
  in instance order, so the sample drew other values. Mend: cells first in every deck (bias,
  monitor, ring), then the bench's devices.
- **ring_monitor's stop check refused a whole run**: its deck prints the stop rounded to six digits,
  short of the unrounded sum of its windows. Mend: the check compares with the printed stop.
- **A band deck started from the monitor cell's held nodes alone kicked VI by 1.5–3.1 mV** in its
  first cycle at tt: an operating point leaves the line at rest, while a settled line has an edge in
  flight at REF's rise. Mend: the ring bench starts the cell from every node of a settled servo run,
  read at a REF rise, and checks that VI and VH hold within 1.5 mV (DR26).

## Model and model bench

- **The closed-loop bandwidth reached 1.89 MHz at ss_hot** where the loop locks below VREF (1.03–1.89
  at ss_hot, 1.09–1.36 at tt, 0.85–1.12 at ff_cold at the operating point; model bench's parameters
  at 233938f's cells, `python3 -m model`), while the model, which took each band's chord from VREF to
  VREFH as its Kvco, read 1.16–1.24. Cause: KCAL sizes the pump from that chord, the slope half a DV
  above VREF, but the band search leaves the loop anywhere within about half a band step of VREF (at
  ss_hot, 0.72–1.0 V), and the ring's slope falls by 35–42 % of itself over one DV. Mend: the model
  bench measures every band at a third level, VREF − DV, and the model takes the parabola through the
  three; KCAL divides by the count difference at the loop's own VCTRL, 16 dc − 6 (2048 − count_vref)
  (the slope's fall taken as 3/8 a DV), with K 13/16 of the chord's: 0.93–1.05, 1.15–1.29 and
  0.75–0.88 MHz. Scaling the design target alone would have had to fit the 1.83× spread at ss_hot
  into the row's 2×, leaving ff_cold's least bandwidth near 0.6 MHz (its 0.85 × 0.70).
- **The monitor's ripple read 6.7·10⁻⁵ from cycle to cycle at tt**, while the ring's frequency moves
  4.7·10⁻⁴ within each REF cycle: a per-cycle mean averages an FM at REF away. Mend: the ring's
  period-by-period frequency folded on REF's cycle (DR31).
- **Measuring every other band left targets between bands at ss_hot**, where a band tunes about one
  band step over 0.5–1.3 V, and the model bench stopped there. Mend: every band in 0.78–1.03 GHz.
- **ngspice's switches stay open in `.noise`**, so the pump's UP noise read the loop's (2.1·10⁻¹⁶
  A²/Hz at 1 kHz against 3.0·10⁻²² with PG and VD held by sources). Mend: PG and VD held by
  sources at their levels from a run with both switches off.
- **The pump's DC deck with three copies of the cell drew three mismatches** and could not serve a
  sampled row. Mend: one pump with its own replica loop, UP and DN switched in turn.
- **An on bank switch at zero drain voltage gives NaN channel noise** in `.noise` at ff_cold, which
  ngspice leaves out of the device's total. Mend: the reader accepts a NaN part only where the
  device's total is finite.
- **Ring decks stopped with "timestep too small" at ss_hot** where REF's fall and a window's end met
  round nanoseconds, two breakpoints 10⁻²³ s apart. Mend: REF's fall 0.3 ps off its round time,
  stops 0.4 ps off a round ns, one retry at a 13 ps ceiling.
- **A DTC gain learnt at exactly half a cycle's fraction stays free by 8 LSBs**, since D = round(G/16)
  then takes only two codes, and near an integer ratio the held gain gave about −50 dBc. Mend: the
  model learns at N_INT + 0x6A09E6/2²⁴ (about 0.414) in that frequency's own band and code, and
  the sequencer does the same.

## Runner, tables and the Makefile

- **Bench times measured in development runs read four to seven times under CI's**: the machine's
  development runs use a faster ngspice build than CI's stock one, so the ring bench's 4.7–6.8
  core-minutes (446c429) were 20.0–23.7 in the sign-off run of 28b5bff, and the loop bench's 15–19
  minutes were 60–66. Mend: only CI's times stand against the lines (verification, time lines).
- **A CI run with 16 workers and each bench's own parallel decks ran about 40 ngspice processes on 8
  cores**, and the model and loop benches came near their time-outs (the stopped run of a9b4ebb).
  Mend: 14 workers, one ngspice a bench (`KANTO_JOBS=1`, which every bench honours), and time-outs
  sized from CI's ngspice (loop 110, model 100 minutes).
- **The runner never checked that an analysis ran**, and let missing vectors and garbled values
  through. Mend: `check_log` in `benches/spicerun.py`, with tests on canned logs.
- **The buffer bench printed "fails to hold low" and exited 0.** Mend: the check raises.
- **The Makefile judged sign-off by its last line.** Mend: it exits with `signoff run`'s own status.
