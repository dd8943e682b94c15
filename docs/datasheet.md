# kanto-clock datasheet

Fractional-N ring PLL, SKY130, 1.8 V ±5 %, −40 to 105 °C; 50 MHz reference in, 0.80–1.00 GHz out
into 200 fF. Every block is hand-written transistors; the first-order modulator is SystemVerilog.
The cells are simulated from schematics with wire loads (nothing is drawn yet). What is not met is in
`signoff/pending`; the specification's rows as the sign-off run judged them are in the README.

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

Figures at tt / ss_hot / ff_cold. The last column names the run: **S** is the sign-off run
(`.ci/run` on a clean clone of 7e50712, 2026-12-21); **S\*** means that the sign-off run's report
gives the same figures at the two corners it names (worst and least), and the third corner's figure
is from an earlier bench run whose commit is not recorded; a commit is a bench run at that commit
(2026-12-21); **—** marks a figure whose run's commit is not recorded.

| block | figure | tt | ss_hot | ff_cold | bench | run |
|---|---|---|---|---|---|---|
| bias | VREF (V) | 0.898 | 0.854 | 0.942 | bias | — |
| bias | VREFH − VREF (V) | 0.200 | 0.189 | 0.211 | bias | — |
| bias | Thevenin of VREF / VREFH (kΩ) | 4.01 / 3.82 | 4.73 / 4.50 | 3.35 / 3.19 | bias | S\*; tt VREF also ef8b210 |
| bias | VWHI / VWLO (V) | 1.254 / 0.552 | 1.227 / 0.540 | 1.272 / 0.560 | bias | 6c180ee |
| bias | IB_CP (µA), power (mW), start-up (µs) | 15.00, 0.48, 5.2 | 12.75, 0.41, 6.3 | 17.73, 0.57, 3.6 | bias | — |
| pump | Icp at code 23 (µA, ideal 15 µA in) | 75.03 | 74.83 | 76.06 | pump | tt 73ff56a (before the gated drivers of 026c42a); others — |
| pump | UP/DN mismatch, codes 5–47, 0.5–1.3 V (%) | 0.62 | 1.63 | 0.58 | pump | S |
| pump | leakage (nA) | 0.0008 | 0.0055 | 0.0009 | pump | S\* |
| PFD | shortest reset at the pump's ports (ps) | 205 | 257 | 172 | pump | S |
| PFD | pump's zero, worst over codes 5–23 and VCTRL 0.75–0.95 V (ps; row ±2.5) | 15.7 | 19.2 | 11.6 | pump | S |
| PFD | pump's zero at the loop's code and VCTRL (ps) | about +1 (code 10) | −8 to −12 (code 16) | +7 to +11 (code 6) | pump | 46a2722 |
| PFD | EARLY from the zero (ps) | +5.1 | −2.3 | +3.3 | pump | 46a2722 |
| PFD | LOCKWIN threshold (ps; 500 asked) | 516 | 609 | 399 | pump | 46a2722 |
| filter | R1 (kΩ); Icp·R1 with the bias's IB_CP | 16.9 | 19.4 (−2.2 %) | 14.5 (+1.4 %) | pump | R1 28a33ad; Icp·R1 — |
| ring | sink x at REF duty 45 / 50 / 55 % | 0.58 / 0.49 / 0.41 | 0.86 / 0.68 / 0.55 | 0.43 / 0.37 / 0.32 | ring | — |
| ring | band reach, worst duty, monitor on (GHz), least overlap at 50 % (%) | 0.493–1.529, 436 | 0.364–1.214, 151 | 0.651–1.864, 758 | ring | S |
| ring | band reach bypassed (GHz), least overlap (%) | 0.529–1.694, 494 | 0.369–1.269, 147 | 0.753–2.234, 909 | ring | S |
| ring | band reach and least overlap with the monitor cell in the band decks (DR26) | _to fill_ | _to fill_ | _to fill_ | ring | _to fill_ |
| ring | Kvco/f at 0.9 V over duty and bypassed (1/V) | 0.109–0.151 | 0.068–0.095 | 0.165–0.257 | ring | 61ee089 |
| ring | Kvco/f at the loop's band (1/V); pump code | 0.143; 10 | 0.095; 16 | 0.217; 6 | loop | — |
| ring | drift over the last 1.5 µs of 2 µs (%) | 0 | 0.0001 | 0.0034 | ring | S\* |
| monitor | line delay at x = 1 (ns); x for kT at 50 % | 6.47; 0.48 | 8.15; 0.64 | 5.29; 0.39 | monitor_line | ss_hot delay 9062faa; others — |
| monitor | per-cycle gain (50 %) | — | 0.24 | 0.67 | monitor_line | — |
| ring + monitor | supply sensitivity, on / bypassed (%/%); five mismatch samples at tt 0.96–1.02 | 1.00 / 1.25 | 1.10 / 1.36 | 0.75 / 1.12 | ring_monitor | S |
| ring + monitor | servo's cycle-to-cycle ripple (DR31) | _to fill_ | _to fill_ | _to fill_ | ring_monitor | _to fill_ |
| divider | miscounted cycles, fastest and slowest ring | 0 | 0 | 0 | divider | S |
| divider | alone: clock (GHz), errors | 1.743, 0 | 1.314, 0 | 2.294, 0 | divider | clock —; errors S |
| divider | alone: power (mW) | 0.55 | 0.38 | 0.81 | divider | S\* |
| DTC | range (ns), LSB (ps) | 1.810, 3.54 | 1.948, 3.81 | 1.589, 3.11 | dtc | S\* |
| DTC | INL, DNL (ps) | 1.74, 0.52 | 1.97, 0.41 | 1.25, 0.44 | dtc | INL S\*; DNL — |
| DTC | code memory (ps) | 0.033 | 0.050 | 0.036 | dtc | S\* |
| DTC | power (mW) | 0.33 | 0.31 | 0.36 | dtc | ff_cold S; others — |
| buffer | slowest 20–80 % rise / fall into 200 fF (ps) | 52.1 / 45.9 | 62.7 / 60.5 | 44.7 / 36.5 | buf | S; tt 3589474 |
| buffer | power at 1 GHz into 200 fF (mW) | 1.22 | 1.12 | 1.33 | buf | S\* |

The monitor's line and servo figures come from `python3 benches/monitor_line.py`, a study bench
outside the configuration, with the ring's side stood in by an ideal 50 µA into an 8/1 diode.

## The whole loop

The loop bench (`benches/loop.py`) measures the DTC, the divider and the ring at its corner, probes
the whole transistor deck with the pump off to fit the settling run's oscillator, runs the 6 µs
settling run from a 2 ns phase error at 0.9961 GHz, and then the 0.87 µs transistor run (every block
transistors), started in lock from the settling run's state, with a 200 ps step of REF after ten
cycles. The bench sets the pump code from its own Kvco measurement (Icp·Kvco/f held at the 1.0 MHz
design value). Figures from the sign-off run (S):

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| settling run: peak error over the last 64 cycles (ps; limit 50) | 13.8 | 5.6 | 18.4 | S |
| transistor run: cycle errors (count, sign, hold) | 0 | 2 (0, 2, 0) | 0 | S |
| power in lock (mW) | 6.2 | 5.6 | 7.0 | S |
| model against the transistor run, step_error_pct (%; limit 20) | _to fill_ | _to fill_ | _to fill_ | _to fill_ |
| whole bench, of it the transistor run (minutes, under load) | 46.2, 31.0 | 44.2, 28.5 | 51.1, 33.7 | S |

## The phase-domain model

The model bench measures the blocks at its corner and runs the phase-domain model.

| figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| jitter, 10 kHz–25 MHz, worst frequency (ps rms) | 15 | _to fill_ | _to fill_ | _to fill_ | _to fill_ |
| fractional spur after LMS, worst frequency (dBc) | −30 | _to fill_ | _to fill_ | _to fill_ | _to fill_ |
| reference spur (dBc) | −35 | _to fill_ | _to fill_ | _to fill_ | _to fill_ |
| lock from preset codes, worst frequency (µs) | 20 | _to fill_ | _to fill_ | _to fill_ | _to fill_ |
| closed-loop bandwidth, least and greatest (MHz) | 0.7–1.4 | _to fill_ | _to fill_ | _to fill_ | _to fill_ |
| least phase margin (°) | 45 | _to fill_ | _to fill_ | _to fill_ | _to fill_ |

## Device tables

`make tables` writes the kit's gm/ID and delay tables under `build/tables/` at tt, ss_hot and
ff_cold, about a core-minute a corner; `tools/tables.py`'s docstring gives their columns. The cells'
sizing comments cite them by name.

## Plots

| plot | what | run |
|---|---|---|
| `docs/plots/tuning_tt.png`, `tuning_ss_hot.png`, `tuning_ff_cold.png` | the 64 bands' tuning, monitor on (REF 50 %) and bypassed, by `tools/plot_tuning.py`; the bench measures mid-VCTRL only at codes that may reach 0.78–1.03 GHz and fills in the others, which its log marks | ring bench's logs in S |
| `docs/plots/lock_tt_transistor.png` | VCTRL and FB − REF per cycle of `make lock-tt`: every block transistors at tt, from a 2 ns phase error and a 0.5 % fast start, the 200 ps step at 2.45 µs | `make lock-tt` started at head be8bb1d (cells as at 03eeec2) |
| `docs/plots/lock_transient_tt.png` | VCTRL and FB − REF per cycle of the settling run at tt from a 2 ns phase error; the demo's oscillator is fitted from the ring deck, not the whole-deck probe (settle_error_ps 16.3) | `make demo` at 0df7909 |
