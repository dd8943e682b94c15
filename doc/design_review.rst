=======================================
kanto-clock: the project's review table
=======================================

One row for each finding of the design reviews: DR1–DR12 from the review of the plan, DR13–DR22
from the review of the first transistor loop, DR23–DR33 from the review of the loop at its corners,
DR34–DR38 from the review of that change, and cases 1–4 from the second review of the plan. Each row
gives the failing case in short, its severity (high: a row of the specification fails or the loop
does not lock; medium: a limit's margin or a calibration; low: a check or a document), the fix or the
reason for none, the test or run that covers it, and where it stands. "Pending" names the key of
``signoff/pending``. Figures name their run: "the
sign-off run" is ``.ci/run`` on a clean clone of 7e50712 (2026-12-21) unless a row names
28b5bff (2026-12-22); a bench run names its commit.

.. list-table::
   :header-rows: 1
   :widths: 10 30 7 25 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, and where it stands
   * - DR1 LMS direction and pairing
     - ``G += μ·sign(EARLY)·sign(r − ½)`` ran G to a rail; EARLY of edge k was paired with r(k+1)
     - high
     - ``G −= μ·sign(EARLY(k))·sign(r(k) − r̄)``, r(k) the residue that set D(k)
     - ``rtl/kanto_lms.sv``, EARLY and the residue of the same edge through two flops each; logic
       bench (508be63): G started ±10 % off at fractions 0.001, 0.1, 0.3, 0.5, 0.7, 0.999 within 1 %
       and still in all twelve cases (project row ``logic_dr1``); the fault ``lms_sign_flipped``
       drove G to 0 and 4095 in all twelve. Fixed
   * - DR2 D changed inside the DTC
     - D changed one clock-to-Q after DIVOUT rose, while the edge still ramped the DTC's load
     - high
     - the DIVOUT domain runs on DIVOUT's falling edge; DIVOUT high ≥ 4 ns
     - the modulator runs on DIVOUT's falling edge; the divider holds DIVOUT high 8 + P VCO periods
       (in lock at least 7.8 ns; 3.6 ns only at ff_cold's fastest ring, 2.19 GHz, outside the loop's
       range); the DTC's longest delay is 3.37 ns at ss_hot (both from bench runs of 2026-12-21 whose
       commit is not recorded). The mmd, dtc and logic deck is pending (``dr2_timing_deck``)
   * - DR3 band search one side of the target
     - a binary search at mid VCTRL could end a whole band step away; PRE was not the window's middle
     - high
     - the nearer of the chosen band and its neighbour; PRE to VREF; counts in the DIVOUT domain;
       the window comparator steps the band
     - the loop bench's own band search takes the nearer band at VREF; VREF and the window
       comparator are built (window thresholds 1.227–1.272 V and 0.540–0.560 V over the corners,
       bias bench at 6c180ee). ``rtl/kanto_seq.sv`` ends the binary search by comparing the two last
       bands on 2,048-cycle counts; its test over 0.80–1.00 GHz in 1 MHz steps with each corner's
       ring table puts every VCTRL within 0.55–1.25 V (least margin 0.111 V at ss_hot) and 13
       targets within 0.56 MHz of a tie on the farther band; a ring 4 % slow while locked steps the
       band once through VHI (logic bench). Fixed in RTL; the transistor run through SEARCH is
       pending (``dr4_powerup_run``)
   * - DR4 enables had no wires
     - no enable reached PFD, pump, bias or buffer; SEARCH ran with the pump on
     - high
     - PEN on the PFD, EN on bias and buffer, FAST on the filters, IB on the monitor
     - wired in ``pll/kanto_pll.spice`` and driven by ``rtl/kanto_seq.sv`` (OFF, BIAS with FAST, SEARCH
       with PRE and PEN off, KCAL with PREH, TRACK with PEN); ``make powerup`` (the whole transistor deck
       from 0 V with the logic in co-simulation, counts shortened) reached BIAS with EN, FAST and PRE
       high and PEN low at 10.3 µs and did not finish within the session (``dr4_powerup_run``)
   * - DR5 DTC INL used up the spur row
     - 10 ps of INL is −30 dBc in band; an S-shaped INL fails
     - high
     - 9 bits, 3 thermometer MSBs of unit caps, INL ≤ 3 ps
     - project row ``dtc_inl``: at most 1.97 ps (ss_hot), least 1.25 ps (sign-off run), met; at the
       crossings see DR29. The MSB fault patch is pending (``fault_dtc_msb``); the model's frac_spur is pending
   * - DR6 a supply step set LOL
     - bypassed, 36 mV moved VCTRL 0.3–0.4 V and LOCKWIN misses set LOL and a re-search
     - medium
     - LOL on slips or an uncured window only; the supply bench with AUTO off
     - ``rtl/kanto_lockdet.sv`` and ``kanto_seq.sv``: LOCKWIN misses drop LOCK only; logic bench: a
       3 ns REF step while locked with AUTO on gives no LOL and no search, REF 10 % fast slips and
       searches, REF 2 % fast is tracked with no slip (508be63). The supply bench is pending
       (``bench_supply``)
   * - DR7 register words one at a time
     - separate SPI writes ran the modulator on a mixed word
     - medium
     - shadow registers committed by GO; re-search rules; N_INT clamped
     - ``rtl/kanto_regs.sv``: register tests (every register, GO committing N_INT, FRAC, BAND and BYP
       in one cycle, the clamp, band_written, a cut frame dropped); logic bench: FRAC 0.02 → 0.98 at
       N_INT 16 searches again, 16.99 → 17.01 in two frames keeps the ratio in 16–17 until GO, BYP with
       PRESET_EN searches again (508be63). Fixed
   * - DR8 LMS could start only once calibrated
     - the LMS ran only in LOCKED, which a G 30 % off never reached
     - high
     - the LMS from TRACK after 64 slip-free cycles; G reset rules; D clamped
     - the LMS runs from TRACK after 64 slip-free cycles, with steps of 8, 4 and 2 LSB for 128
       updates each after a load; logic bench: G 50 % off at 0.825 and 0.975 GHz locks at cycles
       205–223 with G within half a DTC code; at 0.8005 and 0.9995 GHz (fractions 0.01, 0.99) the gain is held
       near an integer (case 3) and stays off: listed misses of ``logic_bench``
   * - DR9 the monitor's noise broke the jitter limit
     - a charge comparison with k = ⅛–¼ gave 11–100 ps
     - high
     - compare in time with k = ½; a line as quiet as the ring
     - the servo compares the line's edge with REF's fall (k = ½). The model bench estimates the line's
       κ from the ring stage's noise, 6.4–8.8·10⁻⁹ √s, a per-update error of 0.63–0.86 ps, and the
       monitor's share of jitter at tt as 0.5 ps (its timing error) and 8.0 ps (its servo node)
       (3d50951); the line's own stages and the detector are not measured apart (``monitor_jitter``)
   * - DR10 a plain chain could not steer the ring
     - the chain and the ring moved opposite ways over corners
     - high
     - a line of ring-stage replicas starved from IB only; 64 bands, tuning ≥ 6 %
     - superseded by DR13's servo; the band rows are met at every corner and duty with the servo
       and bypassed (ring bench in the sign-off run); the "on" rows used an ideal sink (DR26)
   * - DR11 whole-loop runs too long
     - 7–9 µs a run at 0.5–2 h
     - medium
     - decks start settled
     - replaced by DR17's two runs; see DR17
   * - DR12 the ring's bias noise
     - IB_RING's own noise gave 15–30 ps through the loop
     - high
     - gate RC filters in the bias cell, and the ring's own copy filtered inside the ring
     - the ring filters its copy's gate (τ 2 µs, high poly) apart from ICOMP and the V–I. The model
       bench measures each path's relative noise on the ring's current: the bias cell's, after its
       filter, 4.6–6.1·10⁻¹⁷/Hz at 1 MHz; the ring's own mirror, V–I and ICOMP, unfiltered,
       2.5–5.8·10⁻¹³/Hz in sum (0029027), the jitter row's cause (DR34, ``ring_fast_branch``)
   * - DR13 an untrimmed proportional monitor spread the loop gain
     - the line ran 34 % slow and 25 % fast against kT; the pair saturated; Kvco 20–470 MHz/V
     - high
     - the monitor as a servo that holds its line at kT and takes the same fraction x from the ring
     - built: the servo settles at x = 0.64 (ss_hot), 0.48 (tt), 0.39 (ff_cold) at 50 % duty,
       per-cycle gain 0.20–0.67, capture from x = 1 and no false lock from the clamp (monitor_line
       bench, a study bench outside the configuration; the run's commit is not recorded).
       supply_sensitivity is not met: 1.00, 1.10 and 0.75 %/% at tt, ss_hot and ff_cold, 0.96–1.02
       in the five mismatch samples (sign-off run), pending with its cause (DR23)
   * - DR14 seven cells had no junction capacitance
     - the ring ran 13–15 % fast without its areas
     - high
     - every MOSFET carries ad, as, pd, ps
     - every MOSFET of every cell carries its areas (also the table decks'); the ring re-centred
       (ring bench)
   * - DR15 the ring crept after every start
     - off bank plates floated; +0.044 % over 1.5 µs; 55.8 ps locked error
     - high
     - a defined DC on each off plate
     - the off switches' gates sit at VOFF, a replica bias: drift at most 0.0034 % (ff_cold; ring
       bench in the sign-off run), project row ``ring_drift`` ≤ 0.02 %, met
   * - DR16 the DTC remembered the code before
     - with the loop's timing a step 0 → 511 moved the next edge 102 ps
     - high
     - the precharge completes before D changes
     - DTC rebuilt (buffered bits, static decoder, 16 µm precharge); memory 0.033–0.050 ps with the
       loop's DIVOUT duty and D timing (DTC bench in the sign-off run), project row ``dtc_memory``
       ≤ 1 ps, met
   * - DR17 a whole transistor run cost 1,600 s a simulated µs
     - CI took 84 of its 120 minutes
     - high
     - the settling run and the short transistor run; a time table
     - both runs are built and in sign-off (sign-off run of 28b5bff). Settling run (5.1–5.6
       core-minutes for 6 µs): 13.6, 8.2, 20.9 ps at tt, ss_hot, ff_cold (``lock_typical`` and
       ``lock`` met). Transistor run (1.0 µs, 20.8–23.4 core-minutes a corner against 22 in that
       run, 14.2–17.1 in the sign-off run of e1da353): no count error at any corner, no wrong sign at tt
       (``lock_cycles_typical`` met), 5 at ss_hot and 2 at ff_cold near the pump's zero
       (``lock_cycles``, ``pump_zero``); 6.23 mW at tt (``power_analog`` met); the three probes
       22–25 core-minutes a corner (``loop_probe_time``). CI 67 minutes; 46 minutes in the sign-off
       run of e1da353
   * - DR18 the servo could not reach kT at ss_hot
     - at x = 1 the line was already 1.06 kT of fixed delay
     - high
     - the servo only takes current away from a level where the line is ≤ 0.85 kT at ss_hot
     - the line is 0.815 kT at x = 1 at ss_hot (monitor_line bench at 9062faa); every target lies
       at x = 0.34–0.79 (monitor_line bench, commit not recorded). Its price, a line at 0.2 of the
       ring's density, is what leaves supply_sensitivity unmet (DR23)
   * - DR19 two pump bits and 256-cycle counts
     - ff_cold's Kvco/f 2.5–3× tt's; one count a 23–38 % error
     - high
     - a six-bit pump code; 2,048-cycle counts; 1.0 MHz design point
     - the six-bit pump is built (Icp 75.03 µA at code 23 at tt, pump bench at 73ff56a; mismatch at
       most 1.63 % over codes 5–47, sign-off run). The ring's V–I was rebuilt so that its
       relative gain falls with x: Kvco/f at 0.9 V 0.068–0.095/V at ss_hot, 0.109–0.151 at tt,
       0.165–0.257 at ff_cold (ring bench at 61ee089), pump codes 5–23; ff_cold sits on the floor
       (``pump_code_range``, DR36). The model chooses the code by KCAL's arithmetic (``model/kcal.py``,
       which the loop bench uses too): bandwidth 0.97–1.04, 1.16–1.24, 0.83–0.87 MHz and least
       margin 59.7, 59.0, 55.9° at tt, ss_hot, ff_cold (model bench at 3d50951 and 3fa7880), met.
       ``rtl/kanto_seq.sv`` gives the model's code at every target of the sequencer's test
   * - DR20 the settling run could not fail as the first loop did
     - a ring fitted from the ring bench misses the whole deck; a 0.02 % hand-off error spoils the step
     - high
     - the oscillator fitted from a pump-off probe of the whole deck; the transistor run's hold check
     - the probe fits the oscillator within 0.02 % before the settling run (loop bench); the
       transistor run holds within 100 ps before its step at every corner (sign-off run);
       the −52 fC first-cycle kick at ss_hot of 56f45d5 was an operating point that broke the
       pump's 0 V probe, now refused, with the pump's VD started from the settling run
   * - DR21 the time table did not close
     - 480 core-minutes; a 10 µs settling run with a transistor monitor
     - medium
     - a behavioural monitor in the settling run; 6 µs; CI ≤ 60 minutes
     - the settling run's oscillator is behavioural (d_osc checked against its table within
       0.01 % over 6 µs, its path kept clear of d_cosim's lost edges); bench times in the project's
       verification notes. The sign-off run of 28b5bff took 67 minutes on 8 cores with 14 workers
       and one ngspice a bench, that of e1da353 46 minutes, within the 60; over their lines in the
       latter: ``ring_monitor_bench_time``, ``model_bench_time`` (12.8–15.2), ``loop_probe_time``
   * - DR22 measurements untested, failures passing quietly
     - no test of any crossing, period, INL or worst-of; a failed deck or a "fails" message passed
     - medium
     - known-answer tests; every missing value an error; bridges at 1 ps
     - ``make unit`` (tests/, about 250 cases, under 2 s) runs first in ``make test``; the runner
       judges every log (``check_log``); the buffer and bias benches fail on a failed check
   * - DR23 the ring starved too lightly to be compensated
     - at x = 1 only 9 % of the ring's period follows its current (1.084 + 0.112/x ns at tt); the line
       at 0.2 of the ring's density moves x 0.74 % per 1 % of supply where the ring needs 8.3 %
     - high
     - a ring whose stage delay is mostly set by its current (t1 ≥ 0.5·(t0 + t1) at x = 1, every
       corner), the line the same stage at the same density, flicker held by the starvers' area
     - ring_monitor bench (sign-off run): 1.00, 1.10, 0.75 %/% at tt, ss_hot, ff_cold against 1.25,
       1.36, 1.12 bypassed, 0.96–1.02 in the mismatch samples. Open: ``supply_sensitivity``,
       ``supply_sensitivity_mismatch``, ``ring_starving`` (the new stage and the period against x at
       every corner)
   * - DR24 a target at REF's fall carried REF's duty
     - a line at the ring's density cannot reach a 9 ns target at 45 % duty with x ≤ 1; a REF/2
       toggle halves the update rate and leaves a 36 mV step's ratio at 0.6–1
     - high
     - the line's edge timed against the REF edge of the same polarity one whole period after its
       launch, updated every cycle
     - ring_monitor runs duty 45, 50 and 55 % (sign-off run) on the half-period monitor as built;
       the capture test and the supply bench do not exist yet. Open: ``monitor_whole_period``, ``bench_supply``, ``supply_step``
   * - DR25 x does not scale the ring's whole current
     - the V–I's second gain cell runs on fixed 20 µA, so the share of the ring's current that
       follows x is 0.26–1.23 over VCTRL 0.5–1.3 V; compensation holds only near VREF
     - high
     - x scales every current of the ring; KCAL absorbs the Kvco that results
     - no run holds VCTRL near 0.6 and 1.2 V yet (ring_monitor's points fall where their bands put
       VCTRL). Open: ``ring_x_scaling`` 
   * - DR26 the ring bench's "monitor on" rows used an ideal sink
     - the band decks held ICOMP with an ideal sink sized from a monitor deck, the same at every
       corner, while five rows said "compensation on"
     - medium
     - the band decks carry the monitor cell, started at its settled state
     - ring bench's band rows (ring bench at 446c429, 2026-12-21): each monitor-on band deck carries
       the monitor cell at REF 45, 50 and 55 %, started from every node of a settled servo run and
       checked to hold VI and VH within 1.5 mV (worst 1.21 mV); the reach moved under 0.2 % (tt
       0.493–1.529 GHz, ss_hot 0.364–1.215, ff_cold 0.651–1.860). Fixed
   * - DR27 the transistor run's start decided its sign count
     - REF was placed on the DTC table's estimate of FB; the loop then drifted toward the pump's
       zero and cycles between ±5 ps and the zero counted as wrong sign (2 at ss_hot)
     - medium
     - FB measured in the whole deck's probe; the start at the measured equilibrium; a second probe
       at the settling run's final VCTRL within 0.02 %
     - loop bench at 3d50951 (2026-12-21): the probes read the ring over 150–250 ns, after the
       monitor settles again in the whole deck (the 50–100 ns window caused the 3–4 ps a cycle drift),
       a second probe at the fit's VCTRL sets the oscillator, and a hand-off probe on the transistor
       run's own deck checks it within 0.02 % (−0.0023, +0.0009, −0.0048 %); first aligned errors
       +12.9, −3.9, +17.7 ps against +11.4, −4.2, +16.3 placed; drift before the step −0.55, −1.20,
       +0.42 ps a cycle. Fixed; ``cycle_errors`` 0, 5, 2 remain from the pump's zero (``lock_cycles``,
       ``pump_zero``)
   * - DR28 the pump's zero lies 12–19 ps from zero
     - the switches conduct only near the rails, so make-before-break at the logic is
       break-before-make at the devices; each steered node carries a whole bank (125–170 fF); the
       DN path is one gate longer
     - high
     - cascoded banks, so the steered node holds tens of fF, and drivers whose crossing lets both
       switches of a pair conduct
     - pump bench's ``pump_zero`` (sign-off run): worst 15.7, 19.2, 11.6 ps at tt, ss_hot, ff_cold
       against ±2.5; ``lock_cycles`` 2 at ss_hot. Open: ``pump_zero``, ``lock_cycles``,
       ``pump_cascode`` (the cell change, with DR38)
   * - DR29 the DTC's INL comes back at the cold corner
     - at ss, 1.71 V, −40 °C one concave bow of 14.5 ps (LSB 4.45 ps), against 1.97 ps at ss_hot:
       the poly RC lag that cancels the input inverter's bow is fitted at three corners
     - high
     - a DTC whose transfer rests on no fitted cancellation, checked at the crossings; one LMS gain
       per eighth of the residue range where a bow remains
     - the DTC bench runs tt, ss_hot and ff_cold only (``dtc_inl`` met there); no project run at
       the crossings. The model's ``frac_spur`` on the DTC bench's table (measured every 32 codes):
       −57.4, −52.9, −60.2 dBc at tt, ss_hot, ff_cold, met. Open: ``dtc_crossings``
   * - DR30 the bias core may leave saturation at the cold corner
     - its standard-Vt PMOS pair gains about 0.22 V of threshold from 105 to −40 °C, leaving MN2
       about 0.08 V of drain-source voltage at ss, 1.71 V, −40 °C; IB_RING then follows VDD
     - medium
     - low-Vt PMOS in the core and its copies, or less degeneration
     - the bias bench runs tt, ss_hot and ff_cold only; no project run at the crossings. Open:
       ``bias_crossings`` 
   * - DR31 the settled servo may alternate from cycle to cycle
     - at ff_cold the held servo voltage reads 0.99465, 0.99493, 0.99465 V over three cycles: a
       25 MHz FM of roughly −44 to −30 dBc
     - high
     - the ring's frequency per reference cycle in a ring-and-monitor run; the detector mended if it
       alternates; the ripple carried into the model's spurs
     - the model bench's ring part measures the ring's frequency over each REF cycle in a settled
       ring-and-monitor run: it does not alternate from cycle to cycle at any corner; folded on REF's
       cycle it is an FM at REF of 4.7·10⁻⁴, 1.7·10⁻⁴ and 1.5·10⁻³ peak to peak (tt, ss_hot,
       ff_cold; 0029027), which sets ``ref_spur``: −50.5, −59.5, −40.4 dBc against −35 (model
       bench at 3d50951 and 3fa7880). Covered; met
   * - DR32 the results table read a sign-off check as an unmeasured row
     - README's table listed ``pending/lock_cycles_typical`` as "not measured"; a crashed bench
       would read the same way
     - low
     - rows of the specification alone; errors written as errors
     - ``tools/results_table.py`` and its tests (675654d): rows of the locked limits and the
       project's rows alone, an error read as an error with signoff's cause, stretch rows marked.
       Fixed
   * - DR33 the analog top carried a meter
     - a 0 V source between the pump and the filter in the product's top, which already broke one
       start
     - low
     - the loop bench places its own meter in its deck
     - ``pll/kanto_pll.spice`` holds the cells alone (361a1a8); the loop bench writes its own
       metered copy of the top. Fixed
   * - DR34 a fast path into a heavily starved ring carries its noise unfiltered
     - nothing filters ICOMP; the sink and its diode at 25 µA give about 1.3·10⁻¹⁴/Hz of relative
       current noise, about 25 ps at tt and 32 ps at ff_cold against 2 ps budgeted (estimate)
     - high
     - the starvers take a filtered level (τ ≥ 2 µs) carrying IB_RING and the held fraction; the
       fast correction and the tuning enter as small branches beside it (≤ 1·10⁻¹⁶/Hz unfiltered)
     - the model bench's jitter by source (3d50951, 3fa7880): the ring's mirror, V–I and ICOMP
       carry 2.5–5.8·10⁻¹³/Hz at 1 MHz and give 31, 33 and 19 ps at tt (jitter 50.0, 22.5, 111.6 ps
       at tt, ss_hot, ff_cold). Open: ``ring_fast_branch``, ``jitter``
   * - DR35 bypass at x = 1 leaves the bypassed ring out of the band's reach
     - the line runs 1.26 times faster at tt than at ss_hot at x = 1, so the bypassed ring at tt
       runs 1.2–1.5 times faster than with the servo on, and the two supply runs cannot share a band
     - high
     - BYP holds a plain-bias level x_B from the bias cell, near the servo's level at tt and 1.8 V;
       the residue aimed within 0.4 of the bypassed sensitivity
     - ring_monitor's bypassed figure today is at x = 1 (1.25, 1.36, 1.12 %/%, sign-off run); the
       supply bench does not exist. Open: ``monitor_bypass_level``, ``bench_supply``,
       ``supply_step``
   * - DR36 the new ring's Kvco/f would lie outside the pump's range
     - 1.0 MHz needs Icp·Kvco/f ≈ 5.1 µA/V; a window of 0.25–0.75/V puts the pump's steps at
       1.33–1.5× and the bandwidth ±24 % off; R1's noise grows to 3 ps
     - medium
     - VCTRL steers about ±5–8 % of the ring's current, holding Kvco/f within 0.08–0.25/V
     - ring bench at 61ee089: Kvco/f at 0.9 V 0.068–0.257/V over the corners, duty and bypass, pump
       codes 5–23. The model's bandwidth rows are met (DR19). Open: ``pump_code_range``
   * - DR37 the whole-period monitor could hold a delay of two periods
     - the least x that reaches T_ref at ff_cold gives 2.3·T_ref at ss_hot; during the bias's start
       the line falls through two periods with REF running, and a two-period hold halves the ring's
       pinned frequency
     - high
     - the least x keeps the slowest line below 1.9·T_ref and the fastest at least 1.1·T_ref; the
       line takes REF only after the bias has settled and the line has idled two periods
     - none yet (the whole-period monitor is not built). Open: ``monitor_capture`` 
   * - DR38 make-before-break at the pump's switches joins VCTRL to the dummy node
     - while both switches of a pair conduct, VD − VCTRL drives charge through them at each
       hand-over, about 0.8–1.6 ps of zero per mV at 75 µA; the buffer holds VD within 40 mV
     - high
     - each bank's current steered by two cascodes switched at their gates, both saturated at the
       hand-over
     - pump bench's ``pump_zero`` (sign-off run, as DR28). Open: ``pump_zero``, ``pump_cascode``
       
   * - case 1: REF's duty moves the ring out of range
     - at 45 % duty the monitor reads the line 11 % slow and speeds the ring about 8 %
     - high
     - the ring and ring_monitor benches run 45, 50 and 55 %; bands sized for it
     - the ring bench's band rows take the worst of 45, 50, 55 % (project rows ``duty45_band_low``,
       ``duty55_band_high``), met in the sign-off run; with the servo, x lands at 0.58, 0.49, 0.41
       at tt (ring bench, commit not recorded); the ring_monitor
       bench takes the worst duty; the model takes the ring's measured duty shift (+2.3 to +4.2 %
       at 45 %, −2.1 to −4.1 % at 55 %) and the worst duty for every row (model bench). Fixed; the
       shift itself goes with the whole-period monitor (``monitor_whole_period``)
   * - case 2: an EARLY offset stops the LMS
     - with a 50 ps offset EARLY hardly changes and G stays wrong
     - medium
     - EARLY's decision servoed to the pump's zero; the measured offset in the model
     - EARLY from the PFD's own edge order, +4.57, −2.35, +2.86 ps from the pump's zero at the
       loop's code (model bench at 3d50951); the model's LMS servos EARLY to the zero and its tests
       show a 40 ps offset stalling G 7.4 % off without the servo and within 0.14 % with it. The RTL
       moves an 8-bit trim (0.5 ps a code) with each update; logic bench: EARLY 20 ps off, G 4 % off
       at 0.8025 GHz ends within 0.08 % with 0.05 ps of offset left. Fixed in the logic; the PFD's trim
       input is not built (``pfd_early_trim``)
   * - case 3: near an integer ratio the LMS drives G away
     - r − r̄ keeps one sign over a long ramp and G integrates EARLY's bias
     - medium
     - learn G at a mid-range fraction and hold it near an integer
     - the model learns G at N_INT + 0.414 in that frequency's band and holds it within 1/32 of an
       integer (model tests); ``rtl/kanto_seq.sv`` learns at N_INT + 0x6A09E6/2²⁴ for 4,096 updates and
       holds the rescaled average; logic bench: 800.005 MHz with EARLY 5 ps off holds G at 2816
       (true 2816.4) over the last 2,000 cycles of a 10,000-cycle ramp. Fixed
   * - case 4: acquisition read as a slip
     - DIVOUT's toggle passes REF's falling edge while the loop pulls in; LOL and a re-search
     - medium
     - slips from the PFD's edge order; LOL only after LOCKED; TRACK's timeout
     - ``rtl/kanto_lockdet.sv`` tracks the PFD's pairing from the REF count, EARLY and LOCKWIN; its
       test over 40 starting phases counts no slip in 120 acquisitions, where a count of REF rises
       at DIVOUT's fall alone flags 60; logic bench: 39 starting phases with AUTO on, no LOL, no
       search, LOCK by cycle 236 (508be63). A slip before the pairing has settled can go uncounted
       (two edge timelines give the same samples), which matters only before LOCKED. Fixed
   * - LOCKWIN closed at slow transistors with low poly
     - an RC threshold on the OR pulse fell below the reset pulse: no LOCK, endless search
     - high
     - the RC times |FB − REF| alone
     - pump bench (c719426), row ``lockwin_phase``: 195–345 ps at CI corners and crossings. Fixed
   * - the servo rails at the crossings
     - x = 1 at ss, 1.71 V, −40 °C; the sinks' limit at ff, 1.89 V, 105 °C: no compensation there
     - high
     - none kept: three attempts, each losing capture or the other end
     - servo bench (92fa6bc), row ``servo_range`` holds at CI corners. Pending (``servo_crossings``)
   * - bandwidth 1.89 MHz below VREF at ss_hot
     - KCAL sized the pump from the chord above VREF; the loop locks on steeper ground below
     - medium
     - Kvco from three levels; KCAL at the loop's VCTRL
     - model (233938f): 0.75–1.29 MHz over CI corners, PM ≥ 54°. Fixed
   * - the divider stopped at the fastest ring, ss, 1.71 V, −40 °C
     - cell 1 could not toggle at 0.8 GHz; no DIVOUT at 1.604 GHz
     - low
     - cell 1 at twice its widths; cell 0's driver and stages wider
     - divider bench (c7e895b): 0 errors at CI corners and every crossing run. Fixed
   * - integer ratio: G walked by EARLY alone
     - at FRAC = 0 the residue never changes; G followed EARLY to a rail, FAIL
     - high
     - G held at FRAC = 0
     - logic bench (01c37cc): cold starts at 0.80 and 1.00 GHz, EARLY ±30 ps off: LOCKED, G unchanged. Fixed
