# kanto-clock datasheet (second cut)

Fractional-N ring PLL, SKY130, 1.8 V ±5 %, −40 to 105 °C; 50 MHz reference in, 0.80–1.00 GHz out
into 200 fF. Every block is hand-written transistors; the first-order modulator is SystemVerilog.
The cells are simulated from schematics with wire loads (nothing is drawn yet). What is not met is in
`signoff/pending`; the specification's table of the sign-off run is in the README.

## Ports of the analog top (`pll/kanto_pll.spice`)

| port | dir | what |
|---|---|---|
| VDD, VSS | supply | one 1.8 V supply, shared with the logic |
| REF | in | 50 MHz reference, CMOS levels, duty 45–55 % |
| EN | in | powers the bias, the window comparator and the output buffer |
| FAST | in | shorts the bias filter's resistor during start-up |
| PEN | in | releases the PFD (low: both flip-flops held in reset, no pump current) |
| PRE, PREH | in | PRE ties VCTRL and C1 to VREF; PRE with PREH ties them to VREFH (KCAL's second count) |
| BYP | in | bypasses the monitor: its sinks off, x = 1 (plain bias) |
| B0..B5 | in | band code, binary; 0 is the fastest band |
| ICP0..ICP5 | in | pump code: Icp = 3.125 µA·(code + 1) |
| P0..P3 | in | divider ratio 16 + P (P = 0..5); P changes on DIVOUT's fall (timing stated in `cells/mmd.spice`) |
| D0..D8 | in | DTC code, delay grows with code; changes on DIVOUT's fall |
| DIVOUT | out | divider output, high 8 + P VCO periods; the logic's DIVOUT domain runs on its falling edge |
| EARLY, LOCKWIN | out | REF before FB; this cycle's pump pulse shorter than the LOCKWIN threshold |
| VHI, VLO | out | VCTRL above VWHI (≈ 1.25 V), below VWLO (≈ 0.55 V) |
| CKOUT | out | the converter's sampling clock |

## Blocks, as measured by their benches

Figures at tt / ss_hot / ff_cold from the block benches of 2026-12-21, each run through
`signoff sim signoff/kanto.toml BENCH --corner C` or `python3 benches/BENCH.py C` on the cells as
committed; the sign-off run named in the README repeats every one that a row judges.

| block | figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| bias | VREF (V) | 0.898 | 0.854 | 0.942 | bias |
| bias | VREFH − VREF (V) | 0.200 | 0.189 | 0.211 | bias |
| bias | Thevenin of VREF / VREFH (kΩ) | 4.01 / 3.82 | 4.73 / 4.50 | 3.35 / 3.19 | bias |
| bias | VWHI / VWLO (V) | 1.254 / 0.552 | 1.227 / 0.540 | 1.272 / 0.560 | bias |
| bias | IB_CP (µA), power (mW), start-up (µs) | 15.00, 0.48, 5.2 | 12.75, 0.41, 6.3 | 17.73, 0.57, 3.6 | bias |
| pump | Icp at code 23 (µA, ideal 15 µA in) | 75.03 | 74.83 | 76.06 | pump |
| pump | UP/DN mismatch, codes 5–47, 0.5–1.3 V (%) | 0.62 | 1.63 | 0.58 | pump |
| pump | leakage (nA) | 0.0008 | 0.0056 | 0.0009 | pump |
| PFD | shortest reset at the pump's ports (ps) | 205 | 257 | 172 | pump |
| PFD | pump's zero, worst over codes 5–23 and VCTRL 0.75–0.95 V (ps; row ±2.5) | 15.7 | 19.2 | 11.6 | pump |
| PFD | pump's zero at the loop's code and VCTRL (ps) | about +1 (code 10) | −8 to −12 (code 16) | +7 to +11 (code 6) | pump |
| PFD | EARLY from the zero (ps) | +5.1 | −2.3 | +3.3 | pump |
| PFD | LOCKWIN threshold (ps; 500 asked) | 516 | 609 | 399 | pump |
| filter | R1 (kΩ); Icp·R1 with the bias's IB_CP | 16.9 | 19.4 (−2.2 %) | 14.5 (+1.4 %) | pump |
| ring | sink x at REF duty 45 / 50 / 55 % | 0.58 / 0.49 / 0.41 | 0.86 / 0.68 / 0.55 | 0.43 / 0.37 / 0.32 | ring |
| ring | band reach, worst duty, monitor on (GHz), least overlap at 50 % (%) | 0.493–1.529, 436 | 0.364–1.214, 151 | 0.651–1.864, 758 | ring (sign-off run) |
| ring | band reach bypassed (GHz), least overlap (%) | 0.529–1.694, 494 | 0.369–1.269, 147 | 0.753–2.234, 909 | ring (sign-off run) |
| ring | Kvco/f at 0.9 V over duty and bypassed (1/V) | 0.109–0.151 | 0.068–0.095 | 0.165–0.257 | ring |
| ring | Kvco/f at the loop's band (1/V); pump code | 0.143; 10 | 0.095; 16 | 0.217; 6 | loop |
| ring | drift over the last 1.5 µs of 2 µs (%) | 0 | 0.0001 | 0.003 | ring |
| monitor | line delay at x = 1 (ns); x for kT at 50 % | 6.47; 0.48 | 8.15; 0.64 | 5.29; 0.39 | monitor_line |
| monitor | per-cycle gain (50 %) | — | 0.24 | 0.67 | monitor_line |
| ring + monitor | supply sensitivity, on / bypassed (%/%) | 1.00 / 1.25 | 1.10 / 1.36 | 0.75 / 1.12 | ring_monitor (sign-off run; mismatch samples at tt 0.96–1.02) |
| divider | miscounted cycles, fastest and slowest ring | 0 | 0 | 0 | divider |
| divider | alone: clock (GHz), errors, power (mW) | 1.743, 0, 0.55 | 1.314, 0, 0.38 | 2.294, 0, 0.79 | divider |
| DTC | range (ns), LSB (ps) | 1.810, 3.54 | 1.948, 3.81 | 1.589, 3.11 | dtc |
| DTC | INL, DNL (ps) | 1.74, 0.52 | 1.97, 0.41 | 1.25, 0.44 | dtc |
| DTC | code memory (ps), power (mW) | 0.033, 0.33 | 0.050, 0.31 | 0.036, 0.36 | dtc |
| buffer | slowest 20–80 % rise / fall into 200 fF (ps) | 52.1 / 45.9 | 62.7 / 60.5 | 44.7 / 36.5 | buf |
| buffer | power at 1 GHz into 200 fF (mW) | 1.22 | 1.12 | 1.33 | buf |

The ring rows are from the ring bench's runs of the rebuilt V–I (2026-12-21) and the loop rows from
the loop bench's runs of the same day; "sign-off run" is the run by `.ci/run` on a clean clone of
7e50712 named in the README. The monitor's line and servo figures are from
`python3 benches/monitor_line.py`, a study bench outside the configuration, with the ring's side
stood in by an ideal 50 µA into an 8/1 diode.

## The whole loop

The loop bench (`benches/loop.py`) measures the DTC, the divider and the ring at its corner, probes
the whole transistor deck with the pump off to fit the settling run's oscillator, runs the 6 µs
settling run from a 2 ns phase error at 0.9961 GHz, and then the 0.87 µs transistor run (every block
transistors), started in lock from the settling run's VCTRL and C1, with REF aligned to the run's
own feedback edge and a 200 ps step of REF after ten cycles. The pump code is set by the bench from
its own Kvco measurement (Icp·Kvco/f held at the 1.0 MHz design value) until the phase-domain model
sets it. Loop bench, in the sign-off run of 7e50712 (2026-12-21):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| settling run: peak error over the last 64 cycles (ps; limit 50) | 13.8 | 5.6 | 18.4 |
| transistor run: cycle errors (count, sign, hold) | 0 | 2 (0, 2, 0) | 0 |
| power in lock (mW) | 6.2 | 5.6 | 7.0 |
| whole bench, of it the transistor run (minutes, under load) | 46.2, 31.0 | 44.2, 28.5 | 51.1, 33.7 |

## Device tables

`make tables` writes the kit's gm/ID and delay tables under `build/tables/` at tt, ss_hot and
ff_cold, about a core-minute a corner; `tools/tables.py`'s docstring gives their columns. The cells'
sizing comments cite them by name.

## Plots

- `docs/plots/tuning_tt.png`, `tuning_ss_hot.png`, `tuning_ff_cold.png`: the 64 bands' tuning,
  monitor on (REF 50 %) and bypassed (`tools/plot_tuning.py` on the ring bench's log of the sign-off
  run of 7e50712; the bench measures mid-VCTRL only at codes that may reach 0.78-1.03 GHz and fills in
  the others, which its log marks).
- `docs/plots/lock_tt_transistor.png`: VCTRL and FB − REF per cycle of `make lock-tt` (every block
  transistors at tt, from a 2 ns phase error and a 0.5 % fast start, the 200 ps step at 2.45 µs), on
  the cells of 03eeec2 (2026-12-21; `docs/verification.md`).
- `docs/plots/lock_transient_tt.png`: VCTRL and FB − REF per cycle of the settling run at tt from a
  2 ns phase error, drawn by `make demo` at commit 0df7909 (2026-12-21; the demo's oscillator is
  fitted from the ring deck, not the whole-deck probe; settle_error_ps 16.3, 12.7 minutes on one core).
