# kanto-clock: verification runs and their times

What was run, on what, how long it took, and what it showed. Each figure names its run. Times are
wall-clock seconds on this project's machine kind (8 cores, shared with other runs unless said), one
ngspice thread a run.

## Whole-loop runs (bench `loop`, `model/loop.py`)

A whole-loop run is three steps at one corner: the DTC's gain (17 codes, one short transient); the
ring's preset band (one 1.2 µs run of ring, monitor and bias that settles the monitor, then a binary
search over the band code at VCTRL = 0.9 V and two more control voltages, each a 200 ns run measured
over its last 50 ns); and the whole transistor deck: a probe of 240 ns with the pump off (the ring's
frequency over 160–240 ns and the feedback edges' phase), a second probe after VCTRL's correction,
then the measured run (pump off for 160 ns, PEN released just before the first aligned REF edge, 8
cycles to settle, 64 measured; 1.61–1.63 µs).

Development runs of this session (2026-12-20), each `signoff sim signoff/kanto.toml loop --corner C`
on this machine with two to four other ngspice runs beside it:

| run | corner | ring and probes | main run | s per simulated µs | result |
|---|---|---|---|---|---|
| monitor VR xhigh poly, REF 25 ps late | tt | 25 min | 2,434 s for 1.628 µs | 1,495 | lock_error 47.0 ps, no slip; power 5.24 mW |
| VR high poly, REF 25 ps late | tt | 25 min | 2,615 s for 1.628 µs | 1,606 | lock_error 52.8 ps, no slip; power 5.24 mW |
| VR high poly, REF 25 ps late | ss_hot | 30 min | 2,155 s for 1.612 µs | 1,337 | lock_error 97.0 ps, no slip; power 4.82 mW |
| VR high poly | ff_cold | — | — | — | stopped: the second probe's operating point fell back to ngspice's transient operating point (see docs/failures.md) |
| REF fixed, 16 measured cycles (a shortened check, not the bench) | tt | 14 min (no ring search) | 0.506 µs | — | −15 ps at the first aligned edge, −47 ps at the 16th measured cycle |

The benches took 66, 69 and 66 minutes from start to figures (the "ring and probes" column includes
the DTC's gain): over the 45 minutes a run that DR11 budgets (pending, `dr11_run_time`).

Runs of the sign-off run by `.ci/run` on a clean clone of commit c14c586, 2026-12-20 (8 cores;
`signoff run -j 8` with the ring and divider benches using up to 4 ngspice each, so the load was
18–26 for the first 30 minutes and about 2 after):

| corner | DTC gain | ring measurement | probe (85 ns) | whole-loop transient | s per simulated µs | result |
|---|---|---|---|---|---|---|
| tt | 1.5 min | 20 min (8 runs, loaded) | 471 s (loaded) | 2,577 s for 1.428 µs | 1,804 | lock_error 885 ps, no slip; power 5.25 mW |
| ff_cold | 1.5 min | about 20 min (loaded) | 481 s (loaded) | 1.43 µs simulated | 2,191 | 21 slips |
| ss_hot | — | stopped on a time step at band 31 | — | — | — | no figure (fixed since by a retry) |

The tt bench took 69 minutes from start to figures, the transient alone 43 minutes: over the 45
minutes a run that DR11 budgets (pending, `dr11_run_time`). At full speed (no other load) the same deck
ran at about 1,500–1,900 s per simulated µs in earlier runs of the session (a 100 ns probe in 192 s at
load 5).

The CI run of commit 419f46d failed (exit 2 after 3,534 s, SIGNOFF FAIL in the spec group). Its
log's spec section was not kept, so the item is inferred, not read: that commit ran every bench with
one ngspice at a time (KANTO_JOBS=1), and the ring and divider benches, whose decks took 5,976 s and
4,965 s side by side at tt in the run of c14c586, then pass their 40- and 30-minute time-outs. Since
then the benches run their decks side by side again, the block benches at nice 10 so that the
whole-loop runs keep their cores (benches/spicerun.py), and their time-outs allow for the lower
priority (signoff/kanto.toml).

## The development runs that closed the loop

- `benches/loop_behavioural.spice` (ideal VCO, divider and DTC; XSPICE PFD; ideal pump; the real
  filter values): from 50 mV off, VCTRL settles at 0.9000 V and the phase error within 0.2 ps in
  about 3 µs (`ngspice -b benches/loop_behavioural.spice`, 7–9 s).
- Transistor PFD, pump, filter, bias, divider and DTC around an ideal XSPICE oscillator (68 MHz/V),
  the modulator in Icarus: the feedback period stayed within 2.5 ps of 20 ns in the probe, and the
  closed loop held without a slip over 0.87 µs (a private deck, not committed; 1,027 s at load ~30).
- The first all-transistor loop (ring with its first monitor) slipped at 417 ns; see `docs/failures.md`.
- Simulator settings were timed on 40 ns and 90 ns windows of the whole deck: defaults 257 s, wider
  tolerances 220 s, KLU about 5 % faster, device bypass faster but wrong (lost a divider edge), gear
  slower (628 s for 90 ns against 509 s).

## `.ci/run`

The whole `.ci/run` on a clean clone of commit 8b682b8 with an empty HOME (`env -i`, CI=true), on
this 8-core machine with development runs beside it for its first 75 minutes (two to four ngspice
runs at normal priority, and for 17 minutes the divider bench at three corners at nice 10): **5,032 s (84
minutes)**, exit 2, verdict SIGNOFF FAIL (the spec group). Its bench times (start to figures): ring 31, 30, 33 minutes (tt,
ss_hot, ff_cold, at nice 10), divider 27, 13, 16, DTC 12, 12, 16, loop 76 (tt), 73 (ss_hot) and
83 (ff_cold). The spec item that failed without a pending row was `divider_ratios` (4 miscounted
cycles at ff_cold); its deck was changed after the run (docs/failures.md) and its row added to
`signoff/pending`; the divider bench was then run through `signoff sim` at each corner (0, 0, 2), and
`.ci/run` was not run again on the result.


The whole `.ci/run` on a clean clone of commit c14c586 with an empty HOME (`env -i`, CI=true):
**4,937 s (82 minutes)** on this 8-core machine, exit 0, verdict SIGNOFF OPEN. Its last part, the
three whole-loop runs, set the time. The commits after it change the loop bench (two probes instead of
one, resistive loads on gate-only sources, a retry of the ring measurement), the documents and the
pending list; `.ci/run` has not been run on them in full.
