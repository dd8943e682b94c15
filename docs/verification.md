# kanto-clock: verification

What runs where, each run's time against its line, and the runs that gave the documents' figures.
Times are on this project's machine kind (8 cores, shared with other runs unless said), one ngspice
thread a run; a core-minute is a minute of one ngspice process. **S** is the sign-off run of
28b5bff (below). Sessions before 2026-12-22's second had a faster ngspice build beside the stock one
for development, so only CI's times stand against the lines; the machine of the sign-off run of
e1da353 has one build, and ran the decks about 1.5 times quicker than the machine of S.

## What runs where

| command | what it runs | where |
|---|---|---|
| `make unit` | the unit tests in `tests/`: every measurement on inputs with known answers, both orders where it picks a worst, garbled and missing input failing; no ngspice | CI, first in `make test` |
| `make dsm-test`, `make cosim-check` | the modulator's RTL bench and phase check; its co-simulation in ngspice | CI, in `make test` |
| `signoff run signoff/kanto.toml -j 14` | every bench at tt, ss_hot and ff_cold (ring_monitor also on five mismatch samples at tt, pump_dc on ten), one ngspice a bench, judging every row of the specification and the project's own rows, and the fault `cp_switch_widths_swapped` | CI (`make test`, by `.ci/run`) |
| `signoff sim signoff/kanto.toml BENCH --corner C` | one bench at one corner, in signoff's run folder | by hand, while designing |
| `python3 benches/BENCH.py --corner C` | one bench at one corner outside signoff | by hand |
| `make demo` | the loop bench's block measurements and settling run at tt | by hand, not CI |
| `make model [CORNER=tt]` | the model bench at one corner, with its plots in `build/model/` | by hand |
| `make lock-tt` | the whole transistor loop at tt from a 2 ns phase error, 3.08 µs with REF's 200 ps step after 120 cycles | by hand, not CI; recorded below |
| `make powerup` | the whole transistor deck at tt from 0 V through OFF, the registers' SPI frames, BIAS, SEARCH, KCAL and TRACK, the logic in co-simulation (DR4); counts shortened to SEARCH 8 + 64 and KCAL 16 + 256 REF cycles (the product's 16 + 256 and 32 + 2048), BIAS 512 | by hand, not CI; recorded below |
| `python3 benches/monitor_line.py` | the monitor's line and servo, a study bench outside the configuration | by hand |
| `make tables` | the kit's gm/ID and delay tables | by hand |
| `make logic` | the logic bench alone: the reset test, the register, sequencer and lock-detector tests, and the logic closed around the model's loop (Icarus and cocotb, no ngspice) | by hand; in CI through signoff's bench `logic` |
| `make logic-params` | the model bench at the three corners, then the logic bench's tables in `tests/cases/` | by hand |

## Sign-off runs

Each by `.ci/run` on a clean clone with an empty HOME (`env -i`, `CI=true`) on this 8-core machine.
The architecture's line for the whole run is 60 minutes (aim 30).

| commit | date | wall time | verdict | note |
|---|---|---|---|---|
| 4d8dde7 | 2026-12-23 | over 71 min (started 08:24) | not recorded here | the issues 32–36; alone on the machine; at 71 minutes the loop benches' transistor runs and the model benches were still running, their decks about three times as slow as in ce7d31d's run (`ci_time`); the session ended before its verdict. Printed by 75 minutes: the model bench at tt and ss_hot (bandwidth 0.931–1.047 and 1.147–1.286 MHz, jitter 51.3 and 22.7 ps, as the development runs of 233938f), the loop bench at ss_hot (settle_error 6.2 ps, cycle_errors 5 as listed, step_error 8.7 %, 6.05 mW) and, by 83 minutes, at tt (14.8 ps, 0, 2.0 %, 6.69 mW); the loop and model benches at ff_cold were still running |
| ce7d31d | 2026-12-22 | 2,132 s (36 min) | SIGNOFF OPEN, exit 0 | the same rows and figures as e1da353's (38 of 49 spec items, both faults caught, 262 s), with the logic bench's runner and synthesis checks (76 checks, 4 listed misses); one development ngspice beside it |
| e1da353 | 2026-12-22 | 2,776 s (46 min) | SIGNOFF OPEN, exit 0 | 38 of 49 spec items passed, every failed item on the pending list; both faults caught (`cp_switch_widths_swapped` by `pump_mismatch_samples`, `lms_sign_flipped` by `logic_dr1`, 279 s); one development ngspice beside it; this machine's ngspice is a single build, and its decks ran about 1.5 times quicker than on the machine of 28b5bff |
| 28b5bff (S) | 2026-12-22 | 4,029 s (67 min) | SIGNOFF OPEN, exit 0 | alone on the machine; the fault caught; 14 workers, one ngspice a bench. Runs of a9b4ebb (16 workers, benches' own parallel decks, about 40 processes) and a4b64b9 were stopped at 37 and 15 minutes to set the workers and the time-outs |
| 5bb9356 | 2026-12-21 | 2,898 s (48 min) | exit 0 | CI's run when these sources landed; its log is not kept |
| 7e50712 (S) | 2026-12-21 | 3,091 s (52 min) | SIGNOFF FAIL | one item alone: the pending row of `lock_cycles_typical`, which the run met (0 at tt); one `make lock-tt` beside it |
| 56f45d5 | 2026-12-21 | 4,281 s (71 min) | SIGNOFF FAIL | `lock_cycles_typical` alone (1 cycle at tt), not on that clone's pending list |
| 05fd22b | 2026-12-21 | 2,621 s (44 min) | SIGNOFF OPEN | alone on the machine |
| ab37684 | 2026-12-21 | 3,009 s (50 min) | SIGNOFF FAIL | `lock_typical`: the tt loop bench stopped on a deck that the commit added |
| c14c586, 8b682b8 | 2026-12-20 | 82–84 min | — | the first transistor loop (every block transistors, 1.6 µs a run, 66–83 minutes a corner) |

Wall times of the benches in minutes, from each run folder's first and last file, all runs side by
side (block benches at nice 10); S is 28b5bff:

| bench | 7e50712 | S | e1da353 | ce7d31d |
|---|---|---|---|---|
| loop | tt 46, ss_hot 44, ff_cold 51 (transistor run 31.0, 28.5, 33.7) | tt 62, ss_hot 60, ff_cold 66 (probes 18.9, 18.1, 20.9; hand-off probe 6.5, 6.4, 7.4; transistor run 23.1, 22.1, 23.9) | tt 38.5, ss_hot 35.1, ff_cold 41.1 (transistor run 17.0, 15.6, 18.0) | tt 28.5, ss_hot 27.8, ff_cold 30.7 (transistor run 12.0, 11.8, 12.6) |
| ring | tt 33, ss_hot 30, ff_cold 34 | tt 43, ss_hot 42, ff_cold 47 (21.3, 20.0, 23.7 core-minutes) | tt 28.5, ss_hot 26.1, ff_cold 30.9 (11.8, 10.5, 13.5 core-minutes) | tt 20.7, ss_hot 19.9, ff_cold 22.9 (9.0, 8.3, 10.4 core-minutes) |
| ring_monitor | tt 35, ss_hot 35, ff_cold 36, five samples at tt 34–35 | tt 20, ss_hot 20, ff_cold 22, five samples at tt 20–21 | tt 10.6, ss_hot 9.9, ff_cold 11.4, five samples at tt 10.5–10.9 | tt 8.6, ss_hot 8.2, ff_cold 9.8, five samples at tt 8.2–8.8 |
| dtc | tt 37, ss_hot 36, ff_cold 13 | tt 14, ss_hot 13, ff_cold 14 | tt 8.4, ss_hot 8.1, ff_cold 9.0 | tt 6.0, ss_hot 5.7, ff_cold 6.7 |
| pump | tt 14, ss_hot 14, ff_cold 15 | tt 12, ss_hot 12, ff_cold 13 | tt 11.4, ss_hot 11.0, ff_cold 11.6 | tt 8.8, ss_hot 8.2, ff_cold 8.5 |
| divider | tt 9, ss_hot 7, ff_cold 8 | tt 14, ss_hot 14, ff_cold 15 | tt 8.9, ss_hot 8.6, ff_cold 9.0 | tt 5.8, ss_hot 5.6, ff_cold 6.7 |
| bias, buf | under 1 | under 1 | under 1 | under 1 |
| model | — | tt 34, ss_hot 30, ff_cold 27 (22.0, 19.3, 21.5 core-minutes) | tt 25.2, ss_hot 23.2, ff_cold 21.5 (14.4, 12.8, 15.2 core-minutes) | tt 18.9, ss_hot 17.0, ff_cold 16.7 (11.3, 9.9, 12.2 core-minutes) |
| logic | — | — | 6.0 (5.9 core-minutes) | 4.9 (4.7 core-minutes) |

## Time lines at one corner

The architecture's time table gives each bench its line. A bench over its line is on the pending
list with its time.

| bench | what it runs | line (core-minutes) | last measured (core-minutes) | run | stands |
|---|---|---|---|---|---|
| ring | the servo once a duty, band decks carrying the monitor cell at REF 45, 50 and 55 % and bypassed at the codes that may reach 0.78–1.03 GHz, a 2 µs drift run | 15 | 9.0 tt, 8.3 ss_hot, 10.4 ff_cold (11.8, 10.5, 13.5 in e1da353; 21.3, 20.0, 23.7 in S) | ce7d31d | within |
| ring_monitor | servo levels, bands and VCTRL for 0.8, 0.9, 1.0 GHz, one ring run per duty and supply | 10 | 8.2–9.8 minutes of wall time in ce7d31d, 9.9–11.4 in e1da353, 20–22 in S (the bench logs no core-minutes) | ce7d31d | within in ce7d31d, over in e1da353 (`ring_monitor_bench_time`) |
| divider | divider alone, fast ring, slow ring | 10 | 8.7–9.0 | — | within |
| dtc | per-code sweep and memory chain with the loop's DIVOUT timing | 10 | 6.3–7.5 | — | within |
| pump | codes by DC, operating point, transient points, leakage, PFD reset, EARLY, window, filter, the zero at six code and VCTRL points | 10 | 9.0 tt, 8.6 ss_hot, 9.7 ff_cold | — | within |
| bias | DC, AC noise, start-up | 10 | about 0.1 | — | within |
| buf | edges, power, EN | 10 | about 0.1 | — | within |
| model | the pump, filter, PFD, divider and DTC measurements, the ring part (every band at VREF and VREFH, ISF kicks, node noise, current paths, the servo at three duties) and the model over the frequency list | 10 | 11.3 tt, 9.9 ss_hot, 12.2 ff_cold (14.4, 12.8, 15.2 in e1da353; 22.0, 19.3, 21.5 in S) | ce7d31d | over at tt and ff_cold (`model_bench_time`) |
| loop: block measurements | DTC, divider, monitor alone then the ring's band search | 10 | 2.6–2.9 (3.2–3.6 in e1da353, 6.5–6.9 in S) | ce7d31d | within |
| loop: probes | two pump-off probes of the whole deck, 0.25 µs each, and the hand-off probe on the transistor run's deck | 4 a probe | 6.5 tt, 6.5 ss_hot, 7.0 ff_cold for the two; 2.9, 2.7, 3.2 for the hand-off (8.1–9.9 and 4.0–4.3 in e1da353) | ce7d31d | within in ce7d31d, over in e1da353 on the same decks (`loop_probe_time`) |
| loop: settling run | 6 µs, oscillator and dividers behavioural | 12 | 1.7–2.3 (2.2–2.9 in e1da353, 5.1–5.6 in S) | ce7d31d | within |
| loop: transistor run | 1.0 µs of the whole deck | 22 | 10.9 tt, 10.6 ss_hot, 11.8 ff_cold (16.0, 14.2, 17.1 in e1da353; 21.9, 20.8, 23.4 in S) | ce7d31d | within |
| supply | two whole-deck runs with a 36 mV step | 22 each | not built | — | — |
| `make demo` | block measurements and the settling run at tt | 15 | 12.7 (four other runs beside it; settle_error_ps 16.3) | 0df7909 | within |
| `make unit` | no ngspice; 576 tests | — | about 0.1 | 508be63 | — |
| logic | 5 reset checks, 11 register, 14 sequencer (DR3's 603 targets about 1.9 of it), 6 lock-detector and 35 closed-loop cases, and five synthesis checks | 10 | 4.7 (one process; Icarus and cocotb, no ngspice) | ce7d31d | within |
| `pump_dc` | one pump's UP and DN by DC over VCTRL and eight codes | 10 | under 1 a sample | S | within |

"—" in the run column: development runs of 2026-12-21 through `signoff sim` or the bench's own
command, with other runs beside them, whose commit is not recorded.

## The crossings

`make crossings` (tools/crossings.py) runs a block's bench through `signoff sim` at four crossings of
the specification's ranges, corners of a scratch copy of the configuration in `build/crossings/`:
ss_cold (ss, 1.71 V, −40 °C), ff_hot_low (ff, 1.71 V, 105 °C), ff_cold_rchigh (ff, 1.89 V, −40 °C,
high R and C) and ss_hot_rclow (ss, 1.71 V, 105 °C, low R and C). Outside CI.

### LOCKWIN's window (issue 33)

The pump bench's `lockwin_ref_ps` / `lockwin_fb_ps` (ps in |FB − REF|), from `signoff sim
signoff/kanto.toml pump --corner C` and `make crossings BENCHES=pump`, each run on its own core with
up to fourteen runs at once. Before: the cells of 2416b45, whose bench reported one flip point a side
on a 50 ps grid (and stopped where LOCKWIN never flipped).

| corner | before (2416b45) | after (c719426) |
|---|---|---|
| tt | 175 / 175 | 255 / 255 |
| ss_hot | 175 / 175 | 315 / 345 |
| ff_cold | 125 / 125 | 195 / 195 |
| ss_cold | 75 / closed | 315 / 315 |
| ff_hot_low | no figure (the zero table stops the bench first) | 255 / 255 (the bench then stops at the zero table, `pump_crossings`) |
| ff_cold_rchigh | 225 / 225 | 225 / 225 |
| ss_hot_rclow | closed / closed | 285 / 285 |

### The servo's range (issue 34)

The servo bench (`python3 benches/ring.py --servo`: the monitor and the bias cell, the ring's side
stood in by an ideal 50 µA into its 8/1 diode; x is that diode's current left over 50 µA) at the CI
corners by `signoff sim` and at every crossing of supply (1.71, 1.89 V) and temperature (−40, 105 °C)
with tt, ss and ff (typical passives) by `tools/crossings.py servo --corner ...`, five to eight runs
at once. The shipped cell (92fa6bc): settled x at REF 45 / 50 / 55 %; x at the sinks' limit; and
`servo_margin` (row `servo_range`, at least 0.03). Then `servo_margin` of the three attempts, none
kept (docs/failures.md): (1) the sinks' limit at 0.9 IB_MON and the V–I at 10 kΩ; (2) that and the
line's loads at 7.5 µm; (3) the 7.5 µm loads alone. Attempts 1 and 2 lost capture from a start at the
sinks' limit (the model bench at ff_cold), which this bench, started at x = 1, does not show.

| corner | shipped cell | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| tt | 0.579 / 0.485 / 0.413; 0.241; **0.171** | 0.315 | 0.275 | 0.131 |
| ss_hot | 0.862 / 0.676 / 0.551; 0.281; **0.138** | 0.139 | 0.254 | 0.208 |
| ff_cold | 0.432 / 0.366 / 0.316; 0.225; **0.091** | 0.237 | 0.208 | 0.063 |
| tt_lo_cold | 0.896 / 0.789 / 0.707; 0.392; **0.104** | 0.104 | 0.170 | 0.170 |
| tt_lo_hot | 0.395 / 0.293 / 0.222; 0.195; **0.027** | 0.169 | 0.130 | 0.008 |
| tt_hi_cold | 0.757 / 0.669 / 0.600; 0.357; **0.243** | 0.244 | 0.299 | 0.203 |
| tt_hi_hot | 0.291 / 0.209 / 0.180; 0.176; **0.004** | 0.112 | 0.078 | 0.001 |
| ss_lo_cold | 0.998 / 0.887 / 0.785; 0.381; **0.002** | 0.002 | 0.063 | 0.063 |
| ss_lo_hot | 0.482 / 0.349 / 0.255; 0.160; **0.095** | 0.240 | 0.191 | 0.048 |
| ss_hi_cold | 0.832 / 0.727 / 0.645; 0.343; **0.168** | 0.169 | 0.234 | 0.234 |
| ss_hi_hot | 0.331 / 0.228 / 0.159; 0.137; **0.021** | 0.145 | 0.104 | 0.006 |
| ff_lo_cold | 0.815 / 0.727 / 0.658; 0.404; **0.185** | 0.186 | 0.240 | 0.216 |
| ff_lo_hot | 0.344 / 0.264 / 0.235; 0.231; **0.004** | 0.109 | 0.076 | 0.001 |
| ff_hi_cold | 0.711 / 0.637 / 0.575; 0.371; **0.204** | 0.290 | 0.290 | 0.169 |
| ff_hi_hot | 0.269 / 0.222 / 0.216; 0.215; **0.001** | 0.068 | 0.039 | 0.001 |

### The divider at the ring's fastest setting (issue 36)

The divider bench (`signoff sim signoff/kanto.toml divider --corner C` at the CI corners, `make
crossings BENCHES=divider` with `--corner` at the crossings, six to nine runs at once) on the cells of
c7e895b. Before (233938f) at ss_cold: the fast ring at 1.604 GHz gave 8 DIVOUT cycles and then none,
and the bench stopped without a figure; alone the divider counted at 1.35 GHz and not at 1.5.

| corner | fast ring (GHz) | miscounted, fast and slow ring | alone: clock (GHz), errors | alone: power (mW) |
|---|---|---|---|---|
| tt | 1.6935 | 0 | 1.778, 0 | 0.71 |
| ss_hot | 1.2689 | 0 | 1.332, 0 | 0.49 |
| ff_cold | 2.2386 | 0 | 2.350, 0 | 1.02 |
| ss_cold | 1.6037 | 0 | 1.684, 0 | 0.58 |
| ff_hot_low | 1.5093 | 0 | 1.600, 0 | 0.60 |
| ff_cold_rchigh | 2.1504 | 0 | 2.258, 0 | 0.98 |
| ss_hot_rclow | 1.2879 | 0 | 1.600, 0 | 0.58 |
| tt_lo_cold | 1.7749 | 0 | 1.864, 0 | 0.65 |
| tt_lo_hot | 1.3961 | 0 | 1.600, 0 | 0.59 |
| tt_hi_cold | 2.0209 | 0 | 2.122, 0 | 0.92 |
| tt_hi_hot | 1.5772 | 0 | 1.656, 0 | 0.76 |
| ss_lo_hot | 1.2788 | 0 | 1.600, 0 | 0.58 |
| ss_hi_cold | 1.8373 | 0 | 1.929, 0 | 0.83 |
| ss_hi_hot | 1.4537 | 0 | 1.600, 0 | 0.72 |
| ff_lo_cold | 1.9355 | 0 | 2.032, 0 | 0.71 |
| ff_hi_cold | 2.1914 | 0 | 2.301, 0 | 1.00 |
| ff_hi_hot | 1.6968 | 0 | 1.782, 0 | 0.83 |

## make lock-tt

One run, started 2026-12-21 16:49 at head be8bb1d (cells as at 03eeec2, before the pump's gated
switch drivers), on one core with S beside it for its middle hour (reniced to 19 then). It has not
been repeated on the cells as they stand (`lock_tt_run`); its start is now the probe's fit for the
target rather than the probe's VCTRL.

| figure | value |
|---|---|
| wall time | 7,468 s, of it 6,839 s the 3.08 µs run (2,220 core-s a simulated µs) |
| cycle_errors (ratio, sign, slip) | 0 |
| power | 6.19 mW |
| start | the probe's VCTRL, where the ring ran 0.50 % fast: it acquires frequency as well as phase |
| phase error before the step | +1,888 ps at the start, through zero at cycle 11, −1,346 ps at cycle 30, −32 ps at cycle 119 |
| after the step | −229 ps at cycle 120, decaying with no overshoot to about 0 by 0.6 µs |
| lock_error_ps (peak over cycles 56–119) | 785 ps: the end of the pull-in, as the run had not held 64 settled cycles before its step |

Plot: `docs/plots/lock_tt_transistor.png`.

## The settling run's behavioural oscillator

The settling run's oscillator is an XSPICE `d_osc` at half the ring's rate driving the divider and
the DTC's delay in Icarus. Before every settling run the loop bench runs it 6 µs at a fixed VCTRL; its
period must match its table within 0.01 % with no lost or doubled edge, or the bench gives no figure.
The deck runs with a 200 ps step ceiling, without which ngspice steps over d_osc's own edges.

## make powerup

Started on 2026-12-22 on the sources of f640474 (`benches/powerup.py`, one ngspice, the logic through
d_cosim and Icarus), beside other runs. It had simulated 12.3 of its 53.5 µs after 70 minutes when
the session ended, and did not finish. What it showed, from the logic's own log: VDD ramped over
200 ns; the register frames of the wrapper's SPI master (CTRL, NINT, FRAC0–2, MU) landed from 1.9 to
8.9 µs and GO at 10.27 µs; the sequencer went from OFF to BIAS at 10.31 µs with EN, FAST and PRE high,
PREH and PEN low, band 32 and pump code 23 (the reset values); no REF rise was lost and no logic error
was logged. It ran at about 290–340 s a simulated µs in OFF and about 600 in BIAS, so SEARCH, KCAL and
TRACK would need about seven more hours (`dr4_powerup_run`). By the session's end it had reached
16.25 µs. Its target, 0.9003 GHz, lies within 1/32 of an integer ratio, so it learns at 920.7 MHz
before tracking the target. The ring's own gate filter (τ 2 µs, no FAST bypass) was still settling
5.4 µs after EN: band 32 at 615, 678 and 710 MHz at 4.3, 4.9 and 5.4 µs.

