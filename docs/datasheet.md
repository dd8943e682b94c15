# kanto-clock datasheet

Fractional-N ring PLL, SKY130, 1.8 V ±5 %, −40 to 105 °C; 50 MHz reference in, 0.80–1.00 GHz out
into 200 fF. Every block is hand-written transistors; the logic is SystemVerilog.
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
| EARLY, LOCKWIN | out | REF before FB; this cycle's \|FB − REF\| inside LOCKWIN's window (the time one flip-flop alone is set) |
| VHI, VLO | out | VCTRL above VWHI (≈ 1.25 V), below VWLO (≈ 0.55 V) |
| CKOUT | out | the converter's sampling clock |

## Blocks, as measured by their benches

Figures at tt / ss_hot / ff_cold. The last column names the run: **S** is the sign-off run (`.ci/run`
on a clean clone of 28b5bff with an empty HOME, 2026-12-22); a commit is a bench run at that commit
(2026-12-21); **—** marks a figure whose run's commit is not recorded.

| block | figure | tt | ss_hot | ff_cold | bench | run |
|---|---|---|---|---|---|---|
| bias | VREF (V) | 0.898 | 0.854 | 0.942 | bias | S |
| bias | VREFH − VREF (V) | 0.200 | 0.189 | 0.210 | bias | S |
| bias | Thevenin of VREF / VREFH (kΩ) | 4.01 / 3.82 | 4.73 / 4.50 | 3.35 / 3.19 | bias | S |
| bias | VWHI / VWLO (V) | 1.254 / 0.552 | 1.227 / 0.540 | 1.272 / 0.560 | bias | S |
| bias | IB_CP (µA), power (mW), start-up (µs) | 15.00, 0.48, 5.2 | 12.75, 0.41, 6.3 | 17.73, 0.57, 3.6 | bias | S |
| pump | Icp at code 23 (µA, ideal 15 µA in) | 75.19 | 75.06 | 76.12 | pump | S |
| pump | UP/DN mismatch, codes 5–47, 0.5–1.3 V (%) | 0.62 | 1.63 | 0.58 | pump | S |
| pump | UP/DN mismatch of one pump over ten fixed-seed mismatch samples (%) | 0.51–1.52 | — | — | pump_dc | S |
| pump | leakage (nA) | 0.0008 | 0.0055 | 0.0009 | pump | S |
| PFD | shortest reset at the pump's ports (ps) | 218 | 274 | 183 | pump | c719426 |
| PFD | pump's zero, worst over codes 5–23 and VCTRL 0.75–0.95 V (ps; row ±2.5) | 15.6 | 19.8 | 11.1 | pump | c719426 |
| PFD | pump's zero at the loop's code and 0.9 V (ps; before LOCKWIN's rebuild, which moved the row above by under 0.7 ps) | +4.9 (code 13) | +1.6 (code 22) | +9.0 (code 7) | model | S |
| PFD | EARLY from the zero (ps) | +5.5 | −2.2 | +3.6 | pump | c719426 |
| PFD | LOCKWIN's window in \|FB − REF\|, REF first / FB first (ps; row 100–400) | 255 / 255 | 315 / 345 | 195 / 195 | pump | c719426 |
| filter | R1 (kΩ) | 16.9 | 19.4 | 14.5 | pump | S |
| monitor | settled x at REF duty 45 / 50 / 55 %; the sinks' limit (x at VH = VDD) | 0.579 / 0.485 / 0.413; 0.242 | 0.862 / 0.676 / 0.551; 0.281 | 0.432 / 0.366 / 0.316; 0.225 | servo | 92fa6bc |
| ring | band reach, worst duty, monitor cell in the band decks (GHz); least overlap (%) | 0.493–1.529, 456 | 0.364–1.215, 152 | 0.651–1.860, 773 | ring | S |
| ring | band reach bypassed (GHz), least overlap (%) | 0.529–1.694, 494 | 0.369–1.269, 147 | 0.753–2.234, 909 | ring | S |
| ring | Kvco/f at 0.9 V over duty and bypassed (1/V) | 0.119–0.147 | 0.071–0.090 | 0.183–0.238 | ring | 446c429 |
| ring | the loop's band, Kvco/f (1/V) and pump code by KCAL's arithmetic before 233938f | 17, 0.143, 13 | 6, 0.095, 21 | 33, 0.217, 8 | loop | S |
| ring | d ln f / d ln I of the starving current; the ring's share of the line's correction | 0.22; 0.28 | 0.13; 0.22 | 0.36; 0.41 | model | 0029027 |
| ring | drift over the last 1.5 µs of 2 µs (%) | 0 | 0.0002 | 0.0034 | ring | S |
| monitor | line delay at x = 1 (ns); x for kT at 50 % | 6.47; 0.48 | 8.15; 0.64 | 5.29; 0.39 | monitor_line | ss_hot delay 9062faa; others — |
| monitor | per-update gain, REF 45 / 55 % | 0.27 / 0.45 | 0.14 / 0.22 | 0.52 / 0.75 | model | 0029027 |
| ring + monitor | supply sensitivity, on / bypassed (%/%); five mismatch samples at tt 0.96–1.02 | 1.00 / 1.25 | 1.10 / 1.36 | 0.75 / 1.12 | ring_monitor | S |
| ring + monitor | ring's frequency ripple, settled servo: from cycle to cycle; within REF's cycle (peak to peak) | 6.8·10⁻⁵; 4.7·10⁻⁴ | 3.6·10⁻⁵; 1.7·10⁻⁴ | 6.2·10⁻⁵; 1.5·10⁻³ | model | S |
| divider | miscounted cycles, fastest and slowest ring | 0 | 0 | 0 | divider | c7e895b |
| divider | alone: clock (GHz), errors | 1.778, 0 | 1.332, 0 | 2.351, 0 | divider | c7e895b |
| divider | alone: power (mW) | 0.71 | 0.49 | 1.02 | divider | c7e895b |
| DTC | range (ns), LSB (ps) | 1.810, 3.54 | 1.948, 3.81 | 1.589, 3.11 | dtc | S |
| DTC | INL, DNL (ps) | 1.74, 0.52 | 1.97, 0.41 | 1.25, 0.44 | dtc | S |
| DTC | code memory (ps) | 0.033 | 0.050 | 0.036 | dtc | S |
| DTC | power (mW) | 0.33 | 0.30 | 0.36 | dtc | S |
| buffer | slowest 20–80 % rise / fall into 200 fF (ps) | 52.1 / 45.9 | 62.7 / 60.5 | 44.7 / 36.5 | buf | S |
| buffer | power at 1 GHz into 200 fF (mW) | 1.22 | 1.12 | 1.33 | buf | S |

The monitor's line and servo figures come from `python3 benches/monitor_line.py`, a study bench
outside the configuration, with the ring's side stood in by an ideal 50 µA into an 8/1 diode. The
model bench's ring part gives the ring's current gain and the servo's per-update gain from ring runs
at REF 45 and 55 %.

## The whole loop

The loop bench (`benches/loop.py`) measures the DTC, the divider, the ring, the pump's Icp at its code
and the filter at its corner, probes the whole transistor deck twice with the pump off to fit the
settling run's oscillator (the ring read over 150–250 ns, once the monitor has settled again in the
whole deck), runs the 6 µs settling run from a 2 ns phase error at 0.9961 GHz, checks the hand-off
with a third probe on the transistor run's own deck (within 0.02 %), and runs the 1.0 µs transistor
run (every block transistors) from the settling run's state, REF placed from the probe's FB edge and
the settling run's mean error, with a 200 ps step of REF after ten cycles. The pump code comes from
KCAL's arithmetic (`model/kcal.py`). The model then runs the same step from the transistor run's state
before it. Figures from S:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| settling run: peak error over the last 64 cycles (ps; limit 50) | 13.6 | 8.2 | 20.9 |
| hand-off probe against the fitted oscillator (%; limit 0.02) | −0.0023 | +0.0009 | −0.0048 |
| transistor run: first aligned error, placed at (ps) | +12.9, +11.4 | −3.9, −4.2 | +17.7, +16.3 |
| transistor run: drift before the step (ps a cycle) | −0.55 | −1.20 | +0.42 |
| transistor run: cycle errors (count, sign, hold) | 0 | 5 (0, 5, 0) | 2 (0, 2, 0) |
| power in lock (mW) | 6.23 | 5.67 | 7.05 |
| model against the transistor run, step_error_pct (%; limit 20) | 6.85 | 3.22 | 16.65 |
| whole bench (minutes); transistor run (core-minutes) | 61.7; 21.9 | 59.8; 20.8 | 66.1; 23.4 |

## The logic (`rtl/`)

Synthesisable SystemVerilog in two clock domains: REF's rising edge (registers, sequencer) and
DIVOUT's falling edge (modulator, lock detector, LMS). Single bits cross through two flops; the
committed word crosses by one request and acknowledge; counts and the trim cross as Gray codes. RST_N
asserts asynchronously and is released in step with each clock. Not yet synthesised (the flow is a
later issue).

| port | dir | width | what |
|---|---|---|---|
| RST_N | in | 1 | power-on reset |
| REF, DIVOUT | in | 1 | the two clocks |
| EARLY, LOCKWIN, VHI, VLO | in | 1 | from the PFD and the window comparator |
| SCLK, CSB, MOSI / MISO | in / out | 1 | SPI, mode 0 |
| P, D | out | 4, 9 | divider ratio 16 + P and DTC code, changed on DIVOUT's fall |
| B, ICP | out | 6, 6 | band and pump code |
| EN, FAST, PRE, PREH, PEN, BYP | out | 1 | the analog top's enables |
| ETRIM | out | 8 | EARLY's trim, two's complement, 0.5 ps a code, ±127 (the PFD's trim input is not built) |
| LOCK | out | 1 | the loop is locked (also STATUS bit 0) |

### Registers

A frame is 16 bits, MSB first, while CSB is low: R/W (1 reads), a 7-bit address, 8 data bits. SCLK is
sampled by REF through two flops, so SCLK may run at REF/4 at most. A write lands in a shadow register
at the 16th rising edge; a frame cut short is dropped. GO commits every shadow register in one REF
cycle. MISO changes two to three REF cycles after SCLK rises: at REF/4 it is steady at least 20 ns
before and 40 ns after each rising edge (register tests, every phase of SCLK against REF). CSB must stay
high two REF cycles between frames.

| address | register | bits | reset |
|---|---|---|---|
| 0x00 | CTRL | EN 0, BYP 1, AUTO 2, LMS_EN 3, PRESET_EN 4, SEG8 5 | 0x08 |
| 0x01 | NINT | N_INT[4:0], clamped to 16–20 at GO | 18 |
| 0x02–0x04 | FRAC0–2 | FRAC[23:0], low byte first | 0 |
| 0x05 | BAND | band for a start from preset codes; a write searches again at GO | 32 |
| 0x06 | ICP | pump code for a start from preset codes | 23 |
| 0x07–0x08 | DTCG0–1 | DTCG[11:0]: DTC codes per VCO period × 8 at N = 16 (G = DTCG·16/N) | 2400 |
| 0x09 | MU | MU[3:0], the LMS's step | 1 |
| 0x0F | GO | a write commits the shadow registers | — |
| 0x10 | STATUS | LOCK 0, LOL 1 (sticky; write 1 to clear), CALFAIL 2, TIMEOUT 3 (sticky) | 0 |
| 0x11 | STATE | 0 OFF, 1 BIAS, 2 SEARCH, 3 KCAL, 4 TRACK, 5 LOCKED, 6 LEARN, 7 FAIL | 0 |
| 0x12–0x16 | BANDNOW, ICPNOW, GNOW0–1, ETRIMNOW | band, pump code, gain and trim in use | — |

### Sequencer

| state | outputs | ends |
|---|---|---|
| OFF | PRE | GO with EN |
| BIAS | EN, FAST, PRE | after 512 REF cycles (10.24 µs) |
| SEARCH | EN, PRE | 6-bit binary search on 256-cycle counts of DIVOUT, then the nearer of the last band and its neighbour on 2,048-cycle counts |
| KCAL | EN, PRE, PREH | a 2,048-cycle count at VREFH; the pump code from the two counts by `model/kcal.py`'s integer arithmetic, for the ring's slope at the loop's own VCTRL |
| TRACK / LEARN | EN, PEN | LOCK (LOCKED); 2,048 cycles without LOCK set TIMEOUT and LOL (SEARCH with AUTO) |
| LOCKED | EN, PEN | a LOCKWIN miss returns to TRACK; a slip sets LOL (SEARCH with AUTO) |
| FAIL | EN, PEN | the LMS held a gain at a rail for 256 updates: CALFAIL; left by GO |

A cold calibration takes about 7,900 REF cycles (158 µs) after BIAS. A start from preset codes
(PRESET_EN) goes from BIAS to TRACK. LOCK rises after 128 consecutive cycles inside LOCKWIN once the
LMS has made its first update, and never while the LMS holds a gain at a rail. A slip counts as a loss
of lock once the loop has locked in that acquisition; LOCKWIN misses never do (DR6). In TRACK and
LOCKED, VHI or VLO held for 64 cycles steps the band by one code; the same flag again within 1,024
cycles is a loss of lock. A GO searches again when BYP changes, BAND is written or N moves by more
than 1 %; otherwise the new word goes out at once with the gain rescaled by N_old/N_new. At an
integer ratio (FRAC = 0) the residue is zero at every fall, so D is 0 whatever the gain: the gain is
held at its load and never updated, with or without PRESET_EN. Near an integer ratio (FRAC within
1/32 of one, not 0) the gain is learnt first at N_INT + 0x6A09E6/2²⁴ for 4,096 updates, averaged over
the last 256, rescaled and held (second review, case 3); with PRESET_EN it is held at DTCG·16/N. If DIVOUT stops, the sequencer waits for its counts and handshakes until RST_N.

### LMS

At each DIVOUT fall the LMS takes EARLY, the residue behind D and the lock detector's slip from two
falls before (two flops): G −= step·s_E·sign(r − r̄), r̄ a running mean of shift 6, from TRACK after 64
slip-free cycles and skipping slips (DR1, DR8), unless the sequencer holds the gain (FRAC = 0, or
near an integer ratio). The step is MU·8, MU·4 and MU·2 for 128 updates each
after a load, then MU. The same updates move EARLY's trim by one code (0.5 ps) toward EARLY high half
the time (second review, case 2). With SEG8 one gain per eighth of the residue range sets D piecewise
(DR5); each learns by EARLY's sign and the size of its basis's deviation from its own mean, in an
accumulator with 11 fraction bits. `model/lms.py` carries the same integer arithmetic. A generic
synthesis (yosys) gives 18,723 cells with 706 flip-flops, far above the architecture's estimate of
about 1,500 (`logic_area`).

### Logic bench

`benches/logic.py` (`make logic`): the reset test in Icarus (every output known after reset, DIVOUT
still and running), then cocotb on Icarus: the register tests on `kanto_regs`, the sequencer's and the
lock detector's on their blocks, and the top closed around the model's loop (`model.loop.run`) with
the ring, pump and DTC tables of the model bench at tt (`tests/cases/logic_params_*.json`, made by
`tools/logic_params.py`), and yosys's synthesis check of each block and of the whole logic (no latch; every flop of a block reset). Run at 233938f (8.7 core-minutes beside other work, 80 checks, 5 missed):

| case | result |
|---|---|
| DR1: G 10 % off at fractions 0.001–0.999 | 12 of 12 within 1 % and still; near an integer learnt at its fraction |
| DR3: targets 0.80–1.00 GHz in 1 MHz steps, each corner's ring table | every VCTRL within 0.55–1.25 V (least margin 0.264, 0.111, 0.271 V at tt, ss_hot, ff_cold); 13 targets within 0.56 MHz of a tie take the farther band |
| KCAL | the model's code at every target (sequencer test) and in the cold start at 0.9153 GHz (band 22, code 11) |
| DR6: 3 ns REF step; REF 2 % and 10 % fast | no LOL and no search; 2 %: tracked without a slip; 10 %: slips, LOL, search |
| DR7: every transaction; FRAC 0.02→0.98; 16.99→17.01 in two frames; BYP with PRESET_EN | as specified (register tests; top), but for 16.99→17.01: one cycle at ratio 16 at the 28th pair after the GO write, where the case allows 20 (a listed miss) |
| DR8: G 50 % off at 0.80 and 1.00 GHz | frac ½: LOCK at cycles 205–223, G within 4.1 LSB of G (half a DTC code); frac 0.01 and 0.99: missed (G held near an integer) |
| case 2: EARLY 20 ps off, G 4 % off at 0.8025 GHz | G within 0.08 %, trim −39.9 codes, offset left 0.05 ps |
| case 3: 800.005 MHz, EARLY 5 ps off | G held at 2816 over the last 2,000 cycles (true 2816.4) |
| integer ratio: cold starts at 0.80 and 1.00 GHz (ff_cold tables), DTCG and MU at reset, EARLY 30 ps off either way, no PFD trim | LOCKED, G held at 2400 and 1920 in all four |
| case 4: 39 starting phases, AUTO on | no false slip, no search, worst LOCK at cycle 236 |
| VHI: the ring 4 % slow | one band step, LOCK again |
| DTC short of a VCO period | FAIL with CALFAIL, no LOCK |
| eight gains against an 8 ps bow, N 18.05 and 19.7 | the error's pattern 1.30 and 1.89 ps against 5.15 and 4.50 ps with one gain |
| RTL against model.lms | 3,355 falls, 1,430 updates: G, the eight gains and the trim equal at every fall |

## The phase-domain model

The model bench (`benches/model.py`) measures the blocks at its corner (the DTC's table, the divider's
delay, the pump's Icp, mismatch, leakage, on-time, zero and EARLY offset and its noise, R1, C1 and C2,
the PFD's, divider's and DTC's random jitter from `.noise` at their switching points, and through
`benches/model_ring.py` every band's frequency at VREF and VREFH, the duty shift, the ring's impulse
sensitivity function from 20 charge kicks, its node noise at the kicks' phases, each current path's
noise, and the servo's gain, timing error and ripple), and runs the phase-domain model (`model/`) over
`tests/cases/model_frequencies.txt` at REF duty 45, 50 and 55 %. Its random jitter is an estimate
from `.noise` and sensitivities. Figures from the sign-off run of e1da353, the same as S's but for the
fractional spur and the lock time, which moved with the LMS's integer arithmetic and coarse steps (S:
−57.4, −52.9, −61.6 dBc and 4.02, 5.1, 4.6 µs):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| jitter, 10 kHz–25 MHz, worst frequency (ps rms) | 15 | 48.6 | 22.5 | 111.6 |
| fractional spur after LMS, worst frequency (dBc) | −30 | −56.5 | −52.9 | −54.3 |
| reference spur (dBc) | −35 | −50.5 | −59.5 | −40.4 |
| lock from preset codes, worst frequency (µs) | 20 | 4.1 | 5.44 | 4.6 |
| closed-loop bandwidth, least and greatest, Kvco of the band's chord (MHz) | 0.7–1.4 | 1.00–1.04 | 1.16–1.24 | 0.83–0.87 |
| least phase margin (°) | 45 | 59.8 | 59.0 | 55.9 |
| PFD, divider and DTC random jitter (fs rms; estimate, DTC's line ≤ 1 ps) | — | 175, 327, 334 | 224, 444, 467 | 200, 352, 251 |

The bandwidth at the loop's operating point, with each band's f(VCTRL) the parabola through VREF − 0.2 V,
VREF and VREFH and KCAL's code for the slope there (model bench's parameters at 233938f's cells, then
`python3 -m model` on each; sign-off figures come with the next sign-off run):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| closed-loop bandwidth at the operating point, least and greatest (MHz) | 0.7–1.4 | 0.931–1.047 | 1.147–1.286 | 0.749–0.877 |
| the same with KCAL's earlier code, for the chord from VREF to VREFH (MHz) | 0.7–1.4 | 1.086–1.362 | 1.034–1.891 | 0.850–1.123 |
| least phase margin (°) | 45 | 59.5 | 58.7 | 54.3 |
| jitter, worst frequency (ps rms) | 15 | 51.3 | 22.7 | 122.0 |

Jitter at tt by source, at its worst frequency (0.99995 GHz, REF 55 %), in ps rms: the ring's V–I 31.7,
its mirror 30.4, its ICOMP branch 18.6, the monitor's servo node 8.0, the ring's devices 3.8 (flicker)
and 2.3 (white), the pump 1.1, the bias cell 0.7, the monitor's timing error 0.5, R1 0.5, and the
reference, PFD, divider and DTC under 0.2 each. The ring's own current paths are the cause of the
jitter row's miss (DR34).

## Device tables

`make tables` writes the kit's gm/ID and delay tables under `build/tables/` at tt, ss_hot and
ff_cold, about a core-minute a corner; `tools/tables.py`'s docstring gives their columns. The cells'
sizing comments cite them by name.

## Plots

| plot | what | run |
|---|---|---|
| `docs/plots/tuning_tt.png`, `tuning_ss_hot.png`, `tuning_ff_cold.png` | the 64 bands' tuning, monitor on at REF 45, 50 and 55 % and bypassed, by `tools/plot_tuning.py`; the bench measures mid-VCTRL only at codes that may reach 0.78–1.03 GHz and fills in the others, which its log marks | ring bench's logs in S |
| `docs/plots/lock_tt_transistor.png` | VCTRL and FB − REF per cycle of `make lock-tt`: every block transistors at tt, from a 2 ns phase error and a 0.5 % fast start, the 200 ps step at 2.45 µs | `make lock-tt` started at head be8bb1d (cells as at 03eeec2) |
| `docs/plots/lock_transient_tt.png` | VCTRL and FB − REF per cycle of the settling run at tt from a 2 ns phase error; the demo's oscillator is fitted from the ring deck, not the whole-deck probe (settle_error_ps 16.3) | `make demo` at 0df7909 |
| `docs/plots/phase_noise_tt.png` | the model's output phase noise by source at 0.90 GHz, tt | `python3 benches/model.py --corner tt --plot-dir docs/plots` at d19cf57 (jitter 49.96 ps there; every band measured since 3fa7880) |
| `docs/plots/lock_transient_model_tt.png` | the model's lock from preset codes at 0.915 GHz, tt: FB − REF and VCTRL from release | the same run |
