# kanto-clock: the project's review table

One line per finding of the design review of the plan ("Design review of the plan, 2026-12-20",
DR1–DR12): what the finding asks, the test or run that covers it here, and where it stands. "Built"
means the part exists; "passing" means its test or row ran and met its limit in the run named;
"pending" means it is listed in `signoff/pending` under the key given, and no issue has been filed
for it yet unless one is named.

| finding | what it asks | covered by | stands |
|---|---|---|---|
| DR1 LMS direction and pairing | `G −= μ·sign(EARLY(k))·sign(r(k) − r̄)`; EARLY of edge k with r(k) | logic bench with a behavioural phase loop; fault patch with the sign flipped | pending (`lms`, `bench_logic`, `fault_lms_sign`); the modulator already puts out R_D, the residue behind each D (rtl/kanto_dsm.sv) |
| DR2 D changed inside the DTC | DIVOUT high ≥ 4 ns; logic on DIVOUT's falling edge | loop bench logs, per cycle, D's first change after DIVOUT rises against FB's rise, at every corner; divider bench prints DIVOUT's high time | built: the divider holds DIVOUT high 8 + P VCO periods (least 5.8 ns at tt, 6.8 ns at ss_hot, 6.0 ns at ff_cold with the ring at its fastest, divider bench of the sign-off run on commit c14c586); the modulator runs on DIVOUT's falling edge; the loop bench logs D's change against FB's rise at each corner it runs. The separate mmd, dtc and logic deck is pending (`dr2_timing_deck`) |
| DR3 band search one side of target | nearer of band and neighbour; PRE to VREF; counts in DIVOUT domain; vwin steps the band | logic bench with ring tables; one SEARCH run at ss_hot | pending (`sequencer`, `bench_logic`); built so far: VREF in the bias cell, the `vwin` cell |
| DR4 enables had no wires | PEN on the PFD, EN on bias and buffer, FAST on the filters, IB on the monitor | the wiring of pll/kanto_pll.spice; a power-up run through BIAS, SEARCH, TRACK | wiring built; the run pending (`dr4_powerup_run`, needs the sequencer) |
| DR5 DTC INL used up the spur row | 9 bits, 3 thermometer MSBs, INL ≤ 3 ps; model reads the delay table | DTC bench (per-code delay, INL and harmonics, every corner); fault with the MSB cap 3 % high | built: 9 bits, 3 thermometer MSBs, unit loads; the DTC bench prints per-code delay, INL and its first harmonics at every corner; INL is 4.1–4.6 ps, unmet (own row `dtc_inl`, pending); the fault patch waits for that row to pass (`fault_dtc_msb`) |
| DR6 supply step set LOL | LOL on slips or uncured window only; supply bench with AUTO off | supply bench; logic-bench cases | pending (`bench_supply`, `lock_detector`, `bench_logic`) |
| DR7 register words one at a time | shadow registers committed by GO; re-search rules; N_INT clamped | logic-bench cases | pending (`register_block`, `bench_logic`); N_INT is clamped in rtl/kanto_dsm.sv |
| DR8 LMS could only start when calibrated | LMS from TRACK after 64 slip-free cycles; G reset rules; D clamped | logic bench, G ±50 % off | pending (`lms`, `bench_logic`); D is clamped to 511 in rtl/kanto_dsm.sv |
| DR9 monitor noise broke jitter | compare in time, k = ½, quiet line, 6 ps and 6 mW | `.noise` and seeded transient of the monitor (σ_δ); model's monitor term | monitor built as the plan says (a 12-stage replica line, compared in time with REF's falling edge (k = ½), correlated double sampling, sampled once a cycle; g = 3.3 to cancel the ring's 0.3 current slope); σ_δ pending (`model`) |
| DR10 chain could not steer the ring | replica line starved from IB only; 64 bands, steps ≤ 4 %, tuning ≥ 6 % | ring bench, monitor on and bypassed, every corner, ICOMP/IREP per band; ring_monitor bench; divider bench at the fastest setting | built: replica line starved from IB_MON only; 64 binary bands; the ring bench runs monitor on (REF at 45, 50, 55 %) and bypassed at every corner, printing f(V_LO), f(V_HI) and ICOMP/IREP per band. Band reach is met at every corner; overlap is met at tt and ff_cold and unmet at ss_hot (`band_overlap`, `band_overlap_bypassed` pending: the tuning there is 1.8–4.0 %). The ring_monitor bench is written, not yet run (`bench_ring_monitor`); the divider bench runs at the fastest and slowest settings: every cycle right at tt and ss_hot, 2 miscounted at ff_cold in the fast setting (`divider_ratios`, pending; `signoff sim` at each corner after its deck started the monitor's slow nodes, 2026-12-20) |
| DR11 loop runs too long | decks start settled; ≤ 45 min a run; CI ≤ 100 min | docs/verification.md: wall time of each whole-loop run and of `.ci/run` | decks start settled: VCTRL and C1 by `.ic`, the bias filters at their DC operating point, the monitor's slow nodes (VR, HOLD, VRS, INT) settled once a corner and carried by `.ic`, 160 ns with the pump off before PEN, VCTRL corrected from a whole-deck probe. Measured (sign-off run of commit 8b682b8): 76 minutes for the tt bench (45 for its transient, 1,641 s per simulated µs), 73 at ss_hot; `.ci/run` 84 minutes. A run is over the 45 minutes budgeted (`dr11_run_time`, pending) |
| DR12 ring bias noise | IB_RING, IB_MON through gate RC filters (τ ≥ 40 µs), FAST shorts them | bias cell and its bench; `.noise` of the bias with the ring's mirror in the model | filters built (cells/bias.spice, one shared gate filter, τ 70–91 µs, corner 1.7–2.3 kHz by the bias bench); the noise term pending (`dr12_bias_noise`) |
