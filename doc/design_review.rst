=======================================
kanto-clock: the project's review table
=======================================

One row for each finding of the design reviews: DR1–DR12 from the review of the plan, DR13–DR22
from the review of the first transistor loop, and cases 1–4 from the second review of the plan.
Each row gives the failing case in short, its severity (high: a row of the specification fails or
the loop does not lock; medium: a limit's margin or a calibration; low: a check or a document),
the fix or the reason for none, the test or run that covers it, and where it stands. "Pending"
names the key of ``signoff/pending``; figures name their run.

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
     - logic bench with G started ±10 % off, and the fault patch with the sign flipped. Not built
       (pending ``lms``, ``bench_logic``, ``fault_lms_sign``); the modulator already puts out the
       residue behind each D
   * - DR2 D changed inside the DTC
     - D changed one clock-to-Q after DIVOUT rose, while the edge still ramped the DTC's load
     - high
     - the DIVOUT domain runs on DIVOUT's falling edge; DIVOUT high ≥ 4 ns
     - the modulator runs on DIVOUT's falling edge; the divider holds DIVOUT high 8 + P VCO periods
       (in lock at least 7.8 ns; 3.6 ns only at ff_cold's fastest ring, 2.19 GHz, outside the loop's
       range; divider bench, 2026-12-21); the DTC's longest delay is 3.37 ns at ss_hot (DTC bench).
       The mmd, dtc and logic deck is pending (``dr2_timing_deck``)
   * - DR3 band search one side of the target
     - a binary search at mid VCTRL could end a whole band step away; PRE was not the window's middle
     - high
     - the nearer of the chosen band and its neighbour; PRE to VREF; counts in the DIVOUT domain;
       the window comparator steps the band
     - the loop bench's own band search takes the nearer band at VREF; VREF and the window
       comparator are built (window thresholds 1.227–1.272 V and 0.540–0.560 V over the corners,
       bias bench). The sequencer is pending (``sequencer``, ``bench_logic``)
   * - DR4 enables had no wires
     - no enable reached PFD, pump, bias or buffer; SEARCH ran with the pump on
     - high
     - PEN on the PFD, EN on bias and buffer, FAST on the filters, IB on the monitor
     - wired in ``pll/kanto_pll.spice``; the power-up run needs the sequencer (``dr4_powerup_run``)
   * - DR5 DTC INL used up the spur row
     - 10 ps of INL is −30 dBc in band; an S-shaped INL fails
     - high
     - 9 bits, 3 thermometer MSBs of unit caps, INL ≤ 3 ps
     - project row ``dtc_inl``: 1.74, 1.97, 1.25 ps at tt, ss_hot, ff_cold (DTC bench, 2026-12-21),
       met. The MSB fault patch is pending (``fault_dtc_msb``); the model's frac_spur is pending
   * - DR6 a supply step set LOL
     - bypassed, 36 mV moved VCTRL 0.3–0.4 V and LOCKWIN misses set LOL and a re-search
     - medium
     - LOL on slips or an uncured window only; the supply bench with AUTO off
     - pending (``bench_supply``, ``lock_detector``, ``bench_logic``)
   * - DR7 register words one at a time
     - separate SPI writes ran the modulator on a mixed word
     - medium
     - shadow registers committed by GO; re-search rules; N_INT clamped
     - pending (``register_block``, ``bench_logic``); N_INT is clamped in the modulator
   * - DR8 LMS could start only once calibrated
     - the LMS ran only in LOCKED, which a G 30 % off never reached
     - high
     - the LMS from TRACK after 64 slip-free cycles; G reset rules; D clamped
     - pending (``lms``, ``bench_logic``); D is clamped to 511 in the modulator
   * - DR9 the monitor's noise broke the jitter limit
     - a charge comparison with k = ⅛–¼ gave 11–100 ps
     - high
     - compare in time with k = ½; a line as quiet as the ring
     - the servo compares the line's edge with REF's fall (k = ½). The line's κ and the monitor's
       share of jitter are pending (``monitor_jitter``, ``model``)
   * - DR10 a plain chain could not steer the ring
     - the chain and the ring moved opposite ways over corners
     - high
     - a line of ring-stage replicas starved from IB only; 64 bands, tuning ≥ 6 %
     - superseded by DR13's servo; the band rows are met at every corner and duty with the servo
       and bypassed (ring bench in the sign-off run of ab37684, 2026-12-21)
   * - DR11 whole-loop runs too long
     - 7–9 µs a run at 0.5–2 h
     - medium
     - decks start settled
     - replaced by DR17's two runs; see DR17
   * - DR12 the ring's bias noise
     - IB_RING's own noise gave 15–30 ps through the loop
     - high
     - gate RC filters in the bias cell, and the ring's own copy filtered inside the ring
     - the ring filters its copy's gate (τ 2 µs, high poly) apart from ICOMP and the V–I. Its
       ``.noise`` term and the new V–I's come with the model (``dr12_bias_noise``, ``ring_vi_noise``)
   * - DR13 an untrimmed proportional monitor spread the loop gain
     - the line ran 34 % slow and 25 % fast against kT; the pair saturated; Kvco 20–470 MHz/V
     - high
     - the monitor as a servo that holds its line at kT and takes the same fraction x from the ring
     - built: the servo settles at x = 0.64 (ss_hot), 0.48 (tt), 0.39 (ff_cold) at 50 % duty,
       per-cycle gain 0.20–0.67, capture from x = 1 and no false lock from the clamp (monitor_line
       bench, 2026-12-21). supply_sensitivity is not met: 1.00, 1.10 and 0.75 %/% at tt, ss_hot and
       ff_cold, 0.96–1.02 in the five mismatch samples (sign-off run of 7e50712), pending with its
       cause (the line's density, DR18)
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
     - the off switches' gates sit at VOFF, a replica bias: drift 0.002 % at tt (ring bench,
       2026-12-21), project row ``ring_drift`` ≤ 0.02 %
   * - DR16 the DTC remembered the code before
     - with the loop's timing a step 0 → 511 moved the next edge 102 ps
     - high
     - the precharge completes before D changes
     - DTC rebuilt (buffered bits, static decoder, 16 µm precharge); memory 0.03–0.05 ps with the
       loop's DIVOUT duty and D timing (DTC bench), project row ``dtc_memory`` ≤ 1 ps
   * - DR17 a whole transistor run cost 1,600 s a simulated µs
     - CI took 84 of its 120 minutes
     - high
     - the settling run and the short transistor run; a time table
     - both runs are built and in sign-off. Settling run (4–6 core-minutes for 6 µs): 13.8, 5.6,
       18.4 ps at tt, ss_hot, ff_cold (``lock_typical`` and ``lock`` met). Transistor run (0.87 µs,
       27–32 core-minutes a corner, against 22: ``transistor_run_time``; trtol back at 7 from the 1
       ngspice sets for XSPICE): no cycle error at tt and ff_cold (``lock_cycles_typical`` met), 2 of
       sign at ss_hot near the pump's zero (``lock_cycles``, ``pump_zero``); 6.2 mW at tt
       (``power_analog`` met). CI 52 minutes with the loop benches started first. Sign-off run of
       7e50712, 2026-12-21
   * - DR18 the servo could not reach kT at ss_hot
     - at x = 1 the line was already 1.06 kT of fixed delay
     - high
     - the servo only takes current away from a level where the line is ≤ 0.85 kT at ss_hot
     - the line is 0.815 kT at x = 1 at ss_hot; every target lies at x = 0.34–0.79 (monitor_line
       bench). Its price, a line at 0.2 of the ring's density, is what leaves supply_sensitivity
       unmet (failures note; pending)
   * - DR19 two pump bits and 256-cycle counts
     - ff_cold's Kvco/f 2.5–3× tt's; one count a 23–38 % error
     - high
     - a six-bit pump code; 2,048-cycle counts; 1.0 MHz design point
     - the six-bit pump is built (Icp 75.03 µA at code 23, within 0.34 % of 3.125 µA·(code + 1) at
       tt; mismatch ≤ 1.48 % over codes 5–47, pump bench). The ring's V–I was rebuilt so that its
       relative gain falls with x: Kvco/f at 0.9 V 0.068–0.095/V at ss_hot, 0.109–0.151 at tt,
       0.165–0.257 at ff_cold (ring bench, 2026-12-21), pump codes 5–23; ff_cold sits on the floor
       (``pump_code_range``). KCAL is pending (``sequencer``, ``model``)
   * - DR20 the settling run could not fail as the first loop did
     - a ring fitted from the ring bench misses the whole deck; a 0.02 % hand-off error spoils the step
     - high
     - the oscillator fitted from a pump-off probe of the whole deck; the transistor run's hold check
     - the probe fits the oscillator within 0.02 % before the settling run (loop bench); the
       transistor run holds within 100 ps before its step at every corner (sign-off run of 7e50712);
       the −52 fC first-cycle kick at ss_hot of 56f45d5 was an operating point that broke the
       pump's 0 V probe, now refused, with the pump's VD started from the settling run
   * - DR21 the time table did not close
     - 480 core-minutes; a 10 µs settling run with a transistor monitor
     - medium
     - a behavioural monitor in the settling run; 6 µs; CI ≤ 60 minutes
     - the settling run's oscillator is behavioural (d_osc checked against its table within
       0.01 % over 6 µs, its path kept clear of d_cosim's lost edges); bench times in
       ``docs/verification.md``; ``make demo`` 12.7 minutes; CI 52 minutes (sign-off run of
       7e50712); over their lines and pending: ``ring_bench_time`` (16.1 at ff_cold),
       ``ring_monitor_bench_time`` (11.2), ``transistor_run_time`` (27–32)
   * - DR22 measurements untested, failures passing quietly
     - no test of any crossing, period, INL or worst-of; a failed deck or a "fails" message passed
     - medium
     - known-answer tests; every missing value an error; bridges at 1 ps
     - ``make unit`` (tests/, about 250 cases, under 2 s) runs first in ``make test``; the runner
       judges every log (``check_log``); the buffer and bias benches fail on a failed check
   * - case 1: REF's duty moves the ring out of range
     - at 45 % duty the monitor reads the line 11 % slow and speeds the ring about 8 %
     - high
     - the ring and ring_monitor benches run 45, 50 and 55 %; bands sized for it
     - the ring bench's band rows take the worst of 45, 50, 55 % (project rows ``duty45_band_low``,
       ``duty55_band_high``); with the servo, x lands at 0.58, 0.49, 0.41 at tt; the ring_monitor
       bench takes the worst duty; the model is pending (``model``). Fixed for the benches
   * - case 2: an EARLY offset stops the LMS
     - with a 50 ps offset EARLY hardly changes and G stays wrong
     - medium
     - EARLY's decision servoed to the pump's zero; the measured offset in the model
     - EARLY from the PFD's own edge order, +5.1, −2.3, +3.3 ps from the pump's zero (pump bench at
       46a2722, 2026-12-21);
       the servo and the LMS test are not built (``case_early_offset``)
   * - case 3: near an integer ratio the LMS drives G away
     - r − r̄ keeps one sign over a long ramp and G integrates EARLY's bias
     - medium
     - learn G at a mid-range fraction and hold it near an integer
     - not built (``case_near_integer``)
   * - case 4: acquisition read as a slip
     - DIVOUT's toggle passes REF's falling edge while the loop pulls in; LOL and a re-search
     - medium
     - slips from the PFD's edge order; LOL only after LOCKED; TRACK's timeout
     - not built (``case_slip_from_edge_order``)
