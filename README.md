# kanto-clock

kanto-clock is a fractional-N ring PLL on SKY130 (1.8 V ±5 %, −40 to 105 °C) that makes any
frequency from 0.80 to 1.00 GHz from a 50 MHz on-die reference. It clocks the sampling of a data
converter that shares its die and its supply with noisy logic. Its own technique is an untrimmed
delay monitor on the ring's supply: a line of ring-stage replicas whose edge a servo holds at REF's
falling edge (half the reference period) by taking a fraction x of the line's current away; the same
fraction x is taken from the ring's base current, so that the ring's stage delay follows REF's period
as far as stage and replica match.

It is product IP: hand-written SPICE cells on the kit's devices, synthesisable SystemVerilog for the
logic, plain ngspice decks as benches, and a sign-off configuration that judges every row of the
specification at three corners.

## Block diagram

```
   logic: REF, DIVOUT, EARLY, LOCKWIN, VHI, VLO, SPI in; P, D, B, ICP[5:0], BYP, PRE, PREH, EN, PEN, FAST, ETRIM, LOCK out

 ┌───────────────────────────────────────────── FBCK ◄────────────────────────────┐
 ▼                                                                                │
FBCK ─► MMD ─DIVOUT─► DTC ─FB─► PFD ─UP,DN─► CP ─VCTRL─┬──────────────────────► RING ─CK─► BUF ─► CKOUT (200 fF)
         ▲ P[3:0]      ▲ D[8:0] ▲     PEN      ▲ ICP    ├─ LF ◄─ VREF, VREFH      ▲ ▲ B[5:0]
                                │                       └─ VWIN ─► VHI, VLO      │ │
                         REF ───┴──────────────────────────► MONITOR ─ICOMP──────┘ │
                                                               ▲ BYP               │
              BIAS ─► IB_CP (CP), IB_RING (RING), IB_MON (MONITOR), VREF, VREFH, VWHI, VWLO
```

| block | file | what it is |
|---|---|---|
| bias | `cells/bias.spice` | constant-gm core for IB_RING and IB_MON (50 µA each through one gate RC filter, FAST shorts it); a PNP-based supply-independent current for IB_CP (15 µA, in the filter's R1 poly, so Icp·R1 tracks) and the window's thresholds VWHI, VWLO; VREF ≈ 0.9 V and VREFH = VREF + 0.2 V from one string |
| pfd | `cells/pfd.spice` | tri-state PFD with a reset delay (at least 150 ps at the pump's ports) and gated switch drivers, each switch of a pair leaving only once the other's gate has switched; EARLY from its own edge order; LOCKWIN from the time one flip-flop alone is set (a window in \|FB − REF\|); EN (= PEN) holds it in reset |
| cp | `cells/cp.spice` | current-steering pump, Icp = 3.125 µA·(code + 1) from ICP[5:0] (75 µA at code 23); its PMOS gate a replica of the sink, the dummy node held at VCTRL |
| lf | `cells/lf.spice` | passive second-order filter, R1 17 kΩ, C1 47 pF, C2 3.6 pF; PRE ties VCTRL and C1 to VREF, PRE with PREH to VREFH |
| vwin | `cells/vwin.spice` | window comparator on VCTRL against VWHI and VWLO (VHI, VLO) |
| ring | `cells/ring.spice` | three-stage current-starved ring, 64 bands of binary MIM banks with the off plates held by switches biased at VOFF; IB_RING's copy filtered on its gate (2 µs); base current = the ICOMP diode's x·IB_RING; VCTRL sets a ratio on fixed 10 µA tails, and two gain cells apply it to x·IB_RING, the second with a fixed 20 µA beside the x-scaled share |
| monitor | `cells/monitor.spice` | the servo: ten ring-stage replicas starved from x·IB_MON, their edge timed against REF's fall, a pump into a sampled servo node whose voltage sets the matched sinks at its own line and at ICOMP (x ≥ 0.25); BYP holds x = 1 |
| mmd | `cells/mmd.spice` | Vaucher chain of four 2/3 cells, ratio 16 + P, first cell TSPC; DIVOUT retimed on cell 0's output |
| dtc | `cells/dtc.spice` | 9-bit switched-load DTC, 3 thermometer MSBs, buffered inputs and a static decoder, precharged before D changes |
| buf | `cells/buf.spice` | tapered CMOS buffer into the converter's 200 fF |
| analog top | `pll/kanto_pll.spice` | the cells wired as above (included by decks, never listed as a cell) |
| modulator | `rtl/kanto_dsm.sv` | 24-bit first-order modulator on DIVOUT's falling edge: P and the DTC code D for the same cycle |

## Results

From `signoff run signoff/kanto.toml -j 14`, run by `.ci/run` on a clean clone of commit ce7d31d
with an empty HOME (2026-12-22, 2,132 s on 8 cores; corners tt, ss_hot = ss 1.71 V 105 °C, ff_cold =
ff 1.89 V −40 °C; schematics with wire loads). Its verdict is SIGNOFF OPEN: every item that failed
is on the pending list, and both faults were caught. Nothing here is signed off. `tools/results_table.py`
writes the table from that run's report; "worst" is the worst corner's figure, and "(pending)" marks a
row on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency that the bands reach (ring bench, compensation on) | at most 0.78 | 0.651029 | GHz | ff_cold | 0.36361 | 0.65103 | met on the schematic |
| Highest frequency that the bands reach (ring bench, compensation on) | at least 1.03 | 1.21463 | GHz | ss_hot | 1.2146 | 1.8603 | met on the schematic |
| Least overlap of two adjacent bands, as a share of their band step | at least 30 | 152.024 | % | ss_hot | 152.02 | 773.32 | met on the schematic |
| Ring frequency change per 1 % of supply, compensation on, worst of 0.8, 0.9 and 1.0 GHz (absolute) | at most 0.25 | 1.10373 | %/% | ss_hot | 0.75496 | 1.1037 | missed on the schematic (pending) |
| Ring frequency change per 1 % of supply, compensation on, with device mismatch: every one of five fixed-seed samples | at most 0.25 | 1.01828 | %/% | tt sample 3 | 0.96227 | 1.0183 | missed on the schematic (pending) |
| The same with the monitor bypassed (a bare ring moves about 1 %/%) | no limit (stretch) | 1.24923 | %/% | tt | 1.121 | 1.356 | measured on the schematic (stretch) |
| Settling run (behavioural oscillator and dividers fitted at the corner, the rest transistors): peak phase error over its last 64 reference cycles, typical corner | at most 50 | 13.577 | ps | tt | 13.577 | 13.577 | met on the schematic |
| Settling run (behavioural oscillator and dividers fitted at the corner, the rest transistors): peak phase error over its last 64 reference cycles | at most 50 | 20.879 | ps | ff_cold | 8.239 | 20.879 | met on the schematic |
| Transistor run (every block transistors, started in lock): cycles with a wrong count, a correction of the wrong sign or a phase error over 100 ps before the step, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Transistor run (every block transistors, started in lock): cycles with a wrong count, a correction of the wrong sign or a phase error over 100 ps before the step | at most 0 | 5 |  | ss_hot | 0 | 5 | missed on the schematic (pending) |
| Model against the transistor run on the phase-error response to a 200 ps reference phase step (RMS difference over RMS response) | at most 20 | 16.6524 | % | ff_cold | 3.2153 | 16.652 | met on the schematic |
| Power of the transistor run near 1 GHz in lock, output buffer and its load included | at most 36 | 6.2327 | mW | tt | 6.2327 | 6.2327 | met on the schematic |
| Peak phase error after a 36 mV supply step with 1 ns edges, compensation on, over the same with the monitor bypassed | at most 0.5 |  |  |  |  |  | not measured (pending) |
| Peak phase error after the supply step, compensation on | no limit (stretch) |  | ps |  |  |  | not measured (stretch) |
| Peak phase error after the supply step, monitor bypassed | no limit (stretch) |  | ps |  |  |  | not measured (stretch) |
| Delay range of the DTC from its least to its greatest code | at least 1.5 | 1.58923 | ns | ff_cold | 1.5892 | 1.9482 | met on the schematic |
| Miscounted output cycles over every ratio 16 to 21, driven by the ring at its fastest and at its slowest setting | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Integrated jitter 10 kHz to 25 MHz, random and deterministic, worst output frequency | at most 15 | 111.667 | ps | ff_cold | 22.488 | 111.67 | missed on the schematic (pending) |
| Stretch: integrated jitter 10 kHz to 25 MHz, worst output frequency | at most 12 (stretch) | 111.667 | ps | ff_cold | 22.488 | 111.67 | missed on the schematic (stretch) |
| Worst fractional spur after LMS calibration of the DTC gain, worst output frequency | at most -30 | -52.8978 | dBc | ss_hot | -56.513 | -52.898 | met on the schematic |
| Reference spur from the pump bench's ripple and leakage and the monitor's per-cycle ripple | at most -35 | -40.4213 | dBc | ff_cold | -59.468 | -40.421 | met on the schematic |
| Lock from preset codes, worst output frequency | at most 20 | 5.44 | us | ss_hot | 4.1 | 5.44 | met on the schematic |
| Least closed-loop bandwidth over the output frequencies (1 MHz nominal) | at least 0.7 | 0.827879 | MHz | ff_cold | 0.82788 | 1.1561 | met on the schematic |
| Greatest closed-loop bandwidth over the output frequencies (1 MHz nominal) | at most 1.4 | 1.23613 | MHz | ss_hot | 0.87226 | 1.2361 | met on the schematic |
| Least phase margin over the output frequencies | at least 45 | 55.842 | deg | ff_cold | 55.842 | 59.784 | met on the schematic |
| Failed checks of the logic's bench | at most 0 | 4 |  | tt | 4 | 4 | missed on the schematic (pending) |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured (pending) |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured (pending) |
| Design-rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured (pending) |
| Power of the routed logic at the typical library corner | at most 36 |  | mW |  |  |  | not measured (pending) |
| DTC integral non-linearity against its end-point line, all codes (architecture: INL <= 3 ps, DR5) | at most 3 | 1.96632 | ps | ss_hot | 1.2516 | 1.9663 | met on the schematic |
| Lowest frequency the bands reach with REF at 45 % duty, monitor on | at most 0.78 | 0.651029 | GHz | ff_cold | 0.36361 | 0.65103 | met on the schematic |
| Highest frequency the bands reach with REF at 55 % duty, monitor on | at least 1.03 | 1.21463 | GHz | ss_hot | 1.2146 | 1.8603 | met on the schematic |
| Lowest frequency the bands reach, monitor bypassed | at most 0.78 | 0.753039 | GHz | ff_cold | 0.36875 | 0.75304 | met on the schematic |
| Highest frequency the bands reach, monitor bypassed | at least 1.03 | 1.26889 | GHz | ss_hot | 1.2689 | 2.2339 | met on the schematic |
| Least overlap of adjacent bands as a share of their step, monitor bypassed | at least 30 | 147.354 | % | ss_hot | 147.35 | 908.79 | met on the schematic |
| Ring's frequency drift over the last 1.5 us of a 2 us run, mid band, monitor bypassed (absolute) | at most 0.02 | 0.00342053 | % | ff_cold | 0 | 0.0034205 | met on the schematic |
| DTC code memory: delay of a code after a step from another code against the same code held, the loop's DIVOUT timing | at most 1 | 0.0504494 | ps | ss_hot | 0.033414 | 0.050449 | met on the schematic |
| DTC step (architecture: LSB <= 5 ps at ss_hot) | at most 5 | 3.81255 | ps | ss_hot | 3.11 | 3.8125 | met on the schematic |
| DTC supply power at 50 MHz | at most 1.5 | 0.362891 | mW | ff_cold | 0.30466 | 0.36289 | met on the schematic |
| UP against DN over VCTRL 0.5-1.3 V, worst over the pump codes in use (absolute) | at most 2 | 1.63314 | % | ss_hot | 0.58362 | 1.6331 | met on the schematic |
| Pump leakage into VCTRL with UP and DN off (absolute) | at most 1 | 0.00550524 | nA | ss_hot | 0.00081394 | 0.0055052 | met on the schematic |
| Shortest reset pulse of the PFD at the pump's four switch ports | at least 150 | 172.31 | ps | ff_cold | 172.31 | 256.77 | met on the schematic |
| Pump's zero (FB - REF where the net charge a cycle is nil), worst over codes and VCTRL, the loop's REF and FB edges | at least -2.5, at most 2.5 | 19.163 | ps | ss_hot | 11.649 | 19.163 | missed on the schematic (pending) |
| Thevenin resistance of VREF | at most 5 | 4.7304 | kOhm | ss_hot | 3.354 | 4.7304 | met on the schematic |
| Thevenin resistance of VREFH | at most 5 | 4.50306 | kOhm | ss_hot | 3.1926 | 4.5031 | met on the schematic |
| Miscounted cycles of the divider alone, driven through a copy of the ring's buffer above the fastest ring (1.6 GHz or more at ff_cold) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Divider supply power alone at its test clock | at most 3 | 0.809431 | mW | ff_cold | 0.38469 | 0.80943 | met on the schematic |
| Output buffer's slowest 20-80 % rise into 200 fF | at most 80 | 62.7336 | ps | ss_hot | 44.7 | 62.734 | met on the schematic |
| Output buffer's slowest 20-80 % fall into 200 fF | at most 80 | 60.523 | ps | ss_hot | 36.509 | 60.523 | met on the schematic |
| Output buffer's supply power at 1 GHz into 200 fF | at most 4 | 1.32845 | mW | ff_cold | 1.1178 | 1.3284 | met on the schematic |
| UP against DN of one pump with its own replica loop, over VCTRL 0.5-1.3 V and eight codes 5-47: every one of ten fixed-seed mismatch samples (absolute) | at most 2 | 1.52119 | % | tt sample 2 | 0.50513 | 1.5212 | met on the schematic |
| Failed DR1 cases of the logic bench: the LMS's direction and pairing, G started 10 % off | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The loop locks at every corner in both of its runs: the settling run's peak error over its last 64
cycles is 13.6, 8.2 and 20.9 ps (tt, ss_hot, ff_cold), and the transistor run, started at the loop's
measured equilibrium (hand-off within 0.005 % of the fitted oscillator), holds lock before its step
with no count error at any corner. The phase-domain model follows the transistor run's response to
the 200 ps step within 6.9, 3.2 and 16.7 % (RMS difference over RMS response). At ss_hot five cycles
and at ff_cold two carry charge of the wrong sign: the loop holds at the pump's zero, about −11 ps at
ss_hot and +14 to +20 ps at ff_cold, against the specification's 5 ps floor (`pump_zero`,
`lock_cycles`; DR28).

The model gives a closed-loop bandwidth of 0.83–1.24 MHz and a least margin of 55.9° over the corners,
lock from preset codes within 5.1 µs, fractional spurs of −52.9 dBc at worst after the LMS and a
reference spur of −40.4 dBc at worst (the monitor's ripple within REF's cycle at ff_cold). Its jitter
misses: 48.6, 22.5 and 111.6 ps against 15. The ring's starving current takes the ring's own mirror,
its V–I and the ICOMP branch with no filter, 2.5–5.8·10⁻¹³/Hz of relative noise at 1 MHz against
the architecture's 10⁻¹⁶ (DR34); at tt they give 31.7, 30.4 and 18.6 ps, the monitor's servo node 8.0 ps, the ring's own
devices 4.5 ps, and the pump, filter, PFD, divider, DTC and reference under 1.2 ps each
(`docs/plots/phase_noise_tt.png`). supply_sensitivity misses: the replica line runs at 0.2 of the
ring's current density so that x can span the corners, and the ring follows its current weakly
(d ln f / d ln I 0.13–0.36), so holding the line at REF's half period corrects only part of the
ring's sensitivity (DR23).

| plot | what | run |
|---|---|---|
| `docs/plots/tuning_tt.png`, `tuning_ss_hot.png`, `tuning_ff_cold.png` | the 64 bands' tuning, monitor on at REF 45, 50 and 55 % and bypassed | ring bench's logs in the sign-off run of 28b5bff |
| `docs/plots/phase_noise_tt.png` | the model's output phase noise by source at 0.90 GHz, tt | `python3 benches/model.py --corner tt --plot-dir docs/plots` at d19cf57 |
| `docs/plots/lock_transient_model_tt.png` | the model's lock from preset codes at 0.915 GHz, tt | the same run |
| `docs/plots/lock_transient_tt.png` | VCTRL and FB − REF per cycle of the settling run at tt | `make demo` at 0df7909 |
| `docs/plots/lock_tt_transistor.png` | VCTRL and FB − REF per cycle of the whole transistor loop at tt | `make lock-tt` started at head be8bb1d (cells as at 03eeec2) |

What is not met or not built is listed, with its reason, in [`signoff/pending`](signoff/pending);
CI prints that list. Findings of the design reviews, with what covers each:
[the review table](doc/design_review.rst). Design failures with cause and mend:
[design failures](docs/failures.md). Run times: [verification](docs/verification.md). Block
figures and plots: [datasheet](docs/datasheet.md).

## Tools the project needs

- **`signoff`**, this machine's sign-off command (`signoff help`). It is the project's sign-off:
  `signoff run signoff/kanto.toml` runs every bench at every corner and judges every row of the
  specification. Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus Verilog, the SKY130 kit under
  `$PDK_ROOT`, GNU make and Python 3 (NumPy; SciPy, matplotlib and cocotb, installed by `make deps`).

## Commands

| command | what it does | time |
|---|---|---|
| `make test` | unit tests, the modulator's bench and co-simulation check, then `signoff run` with 14 workers and one ngspice a bench; exits with signoff's status (what CI runs, `.ci/run`) | 2,132 s on 8 cores (ce7d31d) |
| `make unit` | the unit tests of every measurement alone (no ngspice) | about 2 s |
| `make demo [FREQ=0.85]` | the loop bench's block measurements and settling run at tt (0.80 to 1.00 GHz; anything else is refused), its lock transient in `build/demo/` | 12.7 minutes on one core (0df7909) |
| `make lock-tt` | the whole transistor loop at tt from a 2 ns phase error, 3 µs (not in CI) | 124 minutes on one core (be8bb1d) |
| `make powerup` | the whole transistor deck at tt from power-up with the logic in co-simulation (DR4), counts shortened (not in CI) | not finished: 12.3 of 53.5 µs in 70 minutes (f640474) |
| `make model [CORNER=tt]` | the model bench at one corner outside signoff: the blocks' measurements, the phase-domain model's figures, jitter by source in its log, and its two plots in `build/model/` | 19 minutes at tt in the sign-off run of ce7d31d |
| `make logic [ONLY=test_logic]` | the logic bench outside signoff: the reset test, the register, sequencer and lock-detector tests, and the logic closed around the model's loop (cocotb on Icarus) | 8.7 core-minutes beside other work (233938f) |
| `make logic-params` | the logic bench's ring, pump and DTC tables: the model bench at tt, ss_hot and ff_cold, written to `tests/cases/logic_params_*.json` | about 8 minutes a corner, the three at once (d9e3336) |
| `make dsm-test`, `make cosim-check` | the modulator's RTL bench and phase check; its co-simulation in ngspice | — |
| `make tables` | the kit's gm/ID and delay tables, in `build/tables/` | about a core-minute a corner |
| `make deps` | the pinned packages of `requirements.txt`, in `build/venv` | — |

`make test` gives signoff 14 workers on the 8 cores (`SIGNOFF_WORKERS`) and each bench one ngspice at
a time (`KANTO_JOBS=1`), so the three whole-loop runs start at once while the block benches run at
nice 10 beside them.

## Repository

| folder | holds |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `pll/` | the analog top |
| `rtl/` | the logic (SystemVerilog) |
| `tb/` | the logic's cocotb tests and the loop driver around the model, the reset test, the modulator's bench, the co-simulation wrappers, the settling run's behavioural feedback path |
| `benches/` | ngspice decks and the benches that run them (the loop bench among them) |
| `model/` | the phase-domain model (NumPy and SciPy): the loop, its noise by source, the LMS, KCAL's arithmetic, spurs, lock time |
| `tools/` | the kit's tables, the tuning plot, the results table, the logic bench's tables |
| `signoff/` | the configuration, the locked limits, the pending list |
| `tests/` | unit tests; `tests/cases/` inputs the project writes itself |
| `docs/` | datasheet, design failures, verification, plots |
| `doc/` | the review table |
| `Makefile`, `.ci/run` | the commands; CI |
