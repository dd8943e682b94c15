# kanto-clock datasheet (first cut)

Fractional-N ring PLL, SKY130, 1.8 V ±5 %, −40 to 105 °C; 50 MHz reference in, 0.80–1.00 GHz out into
200 fF. Every block is hand-written transistors; the first-order modulator is SystemVerilog. This
first cut is simulated from schematics with wire loads (nothing is drawn yet). What is not met is in
`signoff/pending`; the specification's table of the sign-off run is in the README.

## Ports of the analog top (`pll/kanto_pll.spice`)

| port | dir | what |
|---|---|---|
| VDD, VSS | supply | one 1.8 V supply, shared with the logic |
| REF | in | 50 MHz reference, CMOS levels, duty 45–55 % |
| EN | in | powers the bias, the window comparator and the output buffer |
| FAST | in | shorts the bias filters' resistors during start-up |
| PEN | in | releases the PFD (low: both flip-flops held in reset, no pump current) |
| PRE | in | ties VCTRL and C1 to VREF (band search) |
| BYP | in | bypasses the supply-noise monitor (zero error) |
| B0..B5 | in | band code, binary; 0 is the fastest band |
| P0..P3 | in | divider ratio 16 + P (P = 0..5), taken during DIVOUT's high phase |
| D0..D8 | in | DTC code, delay grows with code |
| DIVOUT | out | divider output, high 8 + P VCO periods; the logic's DIVOUT domain runs on its falling edge |
| EARLY, LOCKWIN | out | REF before FB; this cycle's pump pulse under about 0.5 ns |
| VHI, VLO | out | VCTRL above 1.25 V, below 0.55 V |
| CKOUT | out | the converter's sampling clock |

## Blocks, as measured by their benches

Figures from the block benches at tt / ss_hot / ff_cold. The ring and DTC figures are from
`signoff run signoff/kanto.toml` by `.ci/run` on a clean clone of commit 8b682b8 (2026-12-20, see
`docs/verification.md`); the divider's from `signoff sim signoff/kanto.toml divider` at each corner
after its deck started the monitor's slow nodes (2026-12-20); the others from the commands named,
run on 2026-12-20 on the cells before the monitor's VR divider became high poly.

| block | figure | tt | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| bias | IB_RING / IB_CP (µA) | 50.2 / 15.1 | 51.5 / 15.6 | 49.7 / 14.8 | `python3 benches/bias.py CORNER` |
| bias | VREF (V), power (mW) | 0.898, 0.45 | 0.853, 0.40 | 0.943, 0.52 | same |
| bias | filter corner (kHz) | 1.97 | 1.74 | 2.28 | same |
| pump | UP / DN at 0.9 V (µA) | 76.8 / 74.9 | 76.4 / 74.6 | 77.7 / 75.2 | `python3 benches/pump.py CORNER` |
| pump | mismatch over 0.5–1.3 V (%) | 0.90 | 1.06 | 0.95 | same |
| pump | static offset (ps), EARLY offset (ps) | −4.6, 4.6 | 5.0, −5.0 | −8.5, 8.5 | same |
| window | VHI / VLO thresholds (V) | 1.246 / 0.552 | 1.187 / 0.528 | 1.304 / 0.577 | same |
| ring | lowest / highest band reach, worst REF duty (GHz) | 0.458 / 1.221 | 0.333 / 1.150 | 0.573 / 1.182 | ring bench |
| ring | least band overlap, monitor on / bypassed (%) | 106 / 174 | −49 / 1.7 | 498 / 417 | ring bench |
| ring, monitor, bias | supply power (mW) | 3.2 | — | — | ring bench log |
| DTC | range (ns), LSB (ps) | 1.822, 3.57 | 1.955, 3.83 | 1.602, 3.14 | DTC bench |
| DTC | INL (ps), limit 3 | 4.13 | 4.55 | 4.22 | DTC bench |
| divider | miscounted cycles, ratios 16–21, fastest and slowest ring | 0 | 0 | 2 (fast setting; limit 0) | divider bench |
| buffer | 20–80 % rise / fall into 200 fF (ps) | 52 / 46 | 63 / 61 | 45 / 37 | `python3 benches/buf.py CORNER` |
| buffer | power at 1 GHz into 200 fF (mW) | 1.22 | 1.12 | 1.33 | same |

## The whole loop

The whole transistor loop at 0.9961 GHz (sign-off run by `.ci/run` of commit 8b682b8, 2026-12-20):
power 5.24 mW at tt and 4.82 mW at ss_hot (limit 36, buffer and 200 fF included); no slip at tt or
ss_hot, but the lock row is not met: peak phase error 55.8 ps at tt and 98.7 ps at ss_hot (limit
50; see the README and `docs/failures.md`). D changes 10.5–11.5 ns after FB's rise in every cycle at
tt (DR2: the edge has long left the DTC).

## Plots

- `docs/plots/tuning_tt.png`: the 64 bands' tuning at tt, monitor on and bypassed (`tools/plot_tuning.py`
  on the ring bench's log of the run named above).
- `docs/plots/lock_transient_tt.png`: VCTRL and FB − REF per cycle of the tt whole-loop run of the
  sign-off run of commit 8b682b8 (`model/loop.py`'s `analyse` and `plot`, drawn from that run's data).
