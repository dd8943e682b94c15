# kanto-clock: verification runs and their times

What was run, on what, how long it took, and what it showed. Each figure names its run. Times are
on this project's machine kind (8 cores, shared with other runs unless said), one ngspice thread a
run; a core-minute is a minute of one ngspice process.

## The sign-off run

`.ci/run` on a clean clone of commit 7e50712 with an empty HOME (`env -i`, `CI=true`), started
2026-12-21 17:43 on this 8-core machine, with one `make lock-tt` run beside it (reniced to 19 after
30 minutes): **3,091 s (52 minutes)**, exit 2, within the 60 minutes that the corners issue asks and
over the project's budget of 50. Its verdict, SIGNOFF FAIL, came from one item alone: the pending
row of `lock_cycles_typical`, which the run met and so had to leave the list (removed in eb08a0b;
every other item it missed is on the list, so the same run on eb08a0b reads SIGNOFF OPEN; that has
not been run). `make test` now gives signoff 16 workers, so the three loop benches start with the
ring and monitor benches in place of after them, and every block bench runs its ngspice at nice 10.
Wall times (minutes) from each run folder's first and last file, all runs side by side:

| bench | runs (corner or sample, minutes) |
|---|---|
| loop | tt 46, ss_hot 44, ff_cold 51 (transistor run 31.0, 28.5, 33.7) |
| ring | tt 33, ss_hot 30, ff_cold 34 |
| ring_monitor | tt 35, ss_hot 35, ff_cold 36, five samples at tt 34–35 |
| dtc | tt 37, ss_hot 36, ff_cold 13 |
| pump | tt 14, ss_hot 14, ff_cold 15 |
| divider | tt 9, ss_hot 7, ff_cold 8 |
| bias, buf | under 1 |

The loop benches' lengths set the run's; the block benches, at nice 10 beside 30 other processes,
took about three times their one-core times and finished inside the loop's.

`.ci/run` on a clean clone of commit 56f45d5 with an empty HOME (`env -i`, `CI=true`), started
2026-12-21 12:16 on this 8-core machine: **4,281 s (71 minutes)**, exit 2, over the 60 minutes that
the corners issue asks and the project's budget of 50. Signoff starts the benches in the order of
the specification's rows, so the three loop benches (about 50–60 minutes a corner under load, the
transistor run 31–39 of them) started about 10 minutes in, after ring and ring_monitor had taken
the first workers. Verdict SIGNOFF FAIL for `lock_cycles_typical` alone (1 cycle at tt), which its clone's pending list did not carry; the row is pending since f679bc6.


`.ci/run` on a clean clone of commit 05fd22b with an empty HOME (`env -i`, `CI=true`), alone on this
8-core machine: **2,621 s (44 minutes)**, exit 0, verdict SIGNOFF OPEN; loop benches 27.5 ps at tt,
refused by the oscillator check at ss_hot, 69.9 ps at ff_cold. The run before it:

`.ci/run` on a clean clone of commit ab37684 with an empty HOME (`env -i`, `CI=true`), on this
8-core machine with one other loop bench run beside it for its last 17 minutes: **3,009 s (50
minutes)**, exit 2, verdict SIGNOFF FAIL for one item, `lock_typical` (the tt loop bench stopped on
a deck that the commit had added; mended in 0077519, see the README). Every bench ran in parallel
under `signoff run` (block benches at nice 10), so the wall times below are loaded ones, from each
run folder's first and last file:

| bench | tt | ss_hot | ff_cold | samples at tt |
|---|---|---|---|---|
| loop | 15 min (stopped at its probe) | 30 min (stopped at the settling run's check) | 32 min (whole) | — |
| ring | 28 min | 27 min | 29 min | — |
| ring_monitor | 9 min | 8 min | 10 min | five of 8–9 min |
| dtc | 17 min | 15 min | 12 min | — |
| divider | 7 min | 7 min | 7 min | — |
| pump | 8 min | 7 min | 9 min | — |
| bias, buf | under 1 min | under 1 min | under 1 min | — |

The tt loop bench of commit 0077519 ran through `signoff sim` afterwards: settle_error_ps 27.5 in
25.4 minutes (2026-12-21, with the end of the sign-off run beside it), the same figure as before the
third start was added (27.5 at commit 92bfb5f, 27.0 minutes). The run of 05fd22b above then repeated
the whole `.ci/run`. The project's CI budget is 50
minutes (aim 30).

## make lock-tt

`make lock-tt` (the loop bench's `--full` mode: every block transistors at tt, from a 2 ns phase
error, 3.08 µs with REF's 200 ps step after 120 cycles) ran once, on the cells of 03eeec2 (before
the pump's gated switch drivers of 026c42a), from 2026-12-21 16:49 on one core, with the sign-off run
of 7e50712 beside it for its middle hour (reniced to 19 then): **7,468 s (124 minutes)**, 6,839 s of
it the 3.08 µs run (2,220 core-s a simulated µs). Its figures: no ratio error, no wrong-sign cycle,
no slip (`cycle_errors` 0); power 6.19 mW. The run starts at the probe's VCTRL, where the ring ran
0.50 % fast, so it acquires frequency as well as phase: the error falls from +1,888 ps through zero
at cycle 11 to −1,346 ps at cycle 30, and back to −32 ps by cycle 119; after the step (−229 ps at
cycle 120) it decays with no overshoot to about 0 by 0.6 µs. The bench's `lock_error_ps` (785 ps)
is the peak over the 64 cycles before the step (56–119) and reads the end of the pull-in: the run
was not yet settled for 64 cycles when its step came, as the make target asks. Plot: `docs/plots/lock_tt_transistor.png`. Not yet repeated on the cells as they stand.

## Bench times at one corner (second cut, 2026-12-21)

Development runs of each bench through `signoff sim signoff/kanto.toml BENCH --corner C` (or the
bench's own command at a corner), on the cells as committed, with other runs beside them. The
architecture's time table gives each bench its line.

| bench | what it runs | core-minutes at one corner | line | stands |
|---|---|---|---|---|
| ring | the monitor once a duty (45 and 55 % from the 50 % level), mid-VCTRL decks at the codes that may reach 0.78–1.03 GHz, a 2 µs drift run | 12.3 (tt), 13.4 (ss_hot), 16.1 (ff_cold) | 15 | over at ff_cold (pending `ring_bench_time`) |
| ring_monitor | servo levels, bands and VCTRL for 0.8, 0.9, 1.0 GHz, one ring run per duty and supply | 8.6 (tt sample), 10.4 (ss_hot), 11.2 (ff_cold) | 10 | over at ss_hot and ff_cold (pending `ring_monitor_bench_time`) |
| divider | divider alone, fast ring, slow ring | 8.7–9.0 | 10 | within |
| dtc | per-code sweep and memory chain with the loop's DIVOUT timing | 6.3–7.5 | 10 | within |
| pump | codes by DC, operating-point deck, transient points, leakage, PFD reset, EARLY, window, filter, the zero at six code and VCTRL points | 9.0 (tt), 8.6 (ss_hot), 9.7 (ff_cold) | 10 | within |
| bias | DC, AC noise, start-up | about 0.1 | 10 | within |
| buf | edges, power, EN | about 0.1 | 10 | within |
| loop, block measurements | DTC 0.7–1.0, divider 0.7–1.1, monitor alone then ring band search 5.1–6.0 | 6.5–8 | 10 | within |
| loop, probe | 0.1 µs of the whole deck, pump off | 3.3–3.7 | 4 | within |
| loop, settling run | 6 µs, oscillator and dividers behavioural | 4.2–4.6 | 12 | within |
| loop, transistor run | 0.87 µs of the whole deck | 26.8–32.1 in the sign-off run of 7e50712 (1,960–2,310 core-s a simulated µs) | 22 | over (pending `transistor_run_time`) |
| unit tests | `make unit`, no ngspice | under 0.1 | — | — |

The loop bench's steps are from its runs at tt, ss_hot and ff_cold of 2026-12-21 (five to eight
runs beside each) and the sign-off run of 7e50712; the ring, ring_monitor and pump benches' from
their runs of the same day after their last changes, with other runs beside them. `make demo` (the loop
bench's block measurements and settling run at tt, one core): 12.7 minutes at commit 0df7909 with
four other runs beside it, within its 15.

## The settling run's behavioural oscillator

The settling run's oscillator is an XSPICE `d_osc` at half the ring's rate driving the divider and
the DTC's delay in Icarus. The loop bench checks it at its corner before every settling run: a 6 µs
run at a fixed VCTRL whose period must match its table within 0.01 % with no lost or doubled edge
(0.00000 % at tt, ss_hot and ff_cold, 2026-12-21); with no step ceiling the deck lost four edges
(+0.156 %), which the check refused, and a 200 ps ceiling cured it.

## First cut (2026-12-20)

The first cut's whole transistor loop (every block transistors, 1.6 µs a run) took 66–83 minutes a
corner and `.ci/run` 82–84 minutes on a clean clone (runs of commits c14c586 and 8b682b8); its
figures are superseded by the second cut's cells and benches.
