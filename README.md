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
   logic: REF, DIVOUT, EARLY, LOCKWIN, VHI, VLO in; P, D, B, ICP[5:0], BYP, PRE, PREH, EN, PEN, FAST out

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
| pfd | `cells/pfd.spice` | tri-state PFD with a reset delay (at least 150 ps at the pump's ports) and gated switch drivers, each switch of a pair leaving only once the other's gate has switched; EARLY from its own edge order; LOCKWIN; EN (= PEN) holds it in reset |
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

From `signoff run signoff/kanto.toml -j 16`, run by `.ci/run` on a clean clone of commit 7e50712
with an empty HOME (2026-12-21, 3,091 s on 8 cores; corners tt, ss_hot = ss 1.71 V 105 °C, ff_cold =
ff 1.89 V −40 °C; schematics with wire loads). `tools/results_table.py` writes the table from that
run's report; "worst" is the worst corner's figure, and "(pending)" marks a row on the pending list.
Nothing here is signed off. The run's verdict was SIGNOFF FAIL for one item alone, the table's last
line: a check on the pending row of `lock_cycles_typical`, which the run met and which is no longer
on the list (the table is to show rows of the specification alone, DR32). The CI run of the head
5bb9356, whose sources differ from 7e50712 in documents, the pending list, the results table's
reader, bench time-outs, `make lock-tt`'s start and the pump bench's runner, passed (exit 0) in
2,898 s; its report is not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency that the bands reach (ring bench, compensation on) | at most 0.78 | 0.65127 | GHz | ff_cold | 0.36355 | 0.65127 | met on the schematic |
| Highest frequency that the bands reach (ring bench, compensation on) | at least 1.03 | 1.21428 | GHz | ss_hot | 1.2143 | 1.8636 | met on the schematic |
| Least overlap of two adjacent bands, as a share of their band step | at least 30 | 150.947 | % | ss_hot | 150.95 | 757.54 | met on the schematic |
| Ring frequency change per 1 % of supply, compensation on, worst of 0.8, 0.9 and 1.0 GHz (absolute) | at most 0.25 | 1.10373 | %/% | ss_hot | 0.75496 | 1.1037 | missed on the schematic (pending) |
| Ring frequency change per 1 % of supply, compensation on, with device mismatch: every one of five fixed-seed samples | at most 0.25 | 1.01828 | %/% | tt sample 3 | 0.96227 | 1.0183 | missed on the schematic (pending) |
| Settling run (behavioural oscillator and dividers fitted at the corner, the rest transistors): peak phase error over its last 64 reference cycles, typical corner | at most 50 | 13.797 | ps | tt | 13.797 | 13.797 | met on the schematic |
| Settling run (behavioural oscillator and dividers fitted at the corner, the rest transistors): peak phase error over its last 64 reference cycles | at most 50 | 18.439 | ps | ff_cold | 5.641 | 18.439 | met on the schematic |
| Transistor run (every block transistors, started in lock): cycles with a wrong count, a correction of the wrong sign or a phase error over 100 ps before the step, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Transistor run (every block transistors, started in lock): cycles with a wrong count, a correction of the wrong sign or a phase error over 100 ps before the step | at most 0 | 2 |  | ss_hot | 0 | 2 | missed on the schematic (pending) |
| Model against the transistor run on the phase-error response to a 200 ps reference phase step (RMS difference over RMS response) | at most 20 |  | % |  |  |  | not measured (pending) |
| Power of the transistor run near 1 GHz in lock, output buffer and its load included | at most 36 | 6.19627 | mW | tt | 6.19627 | 6.19627 | met on the schematic |
| Peak phase error after a 36 mV supply step with 1 ns edges, compensation on, over the same with the monitor bypassed | at most 0.5 |  |  |  |  |  | not measured (pending) |
| Delay range of the DTC from its least to its greatest code | at least 1.5 | 1.58923 | ns | ff_cold | 1.5892 | 1.9482 | met on the schematic |
| Miscounted output cycles over every ratio 16 to 21, driven by the ring at its fastest and at its slowest setting | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Integrated jitter 10 kHz to 25 MHz, random and deterministic, worst output frequency | at most 15 |  | ps |  |  |  | not measured (pending) |
| Worst fractional spur after LMS calibration of the DTC gain, worst output frequency | at most -30 |  | dBc |  |  |  | not measured (pending) |
| Reference spur from the pump bench's ripple and leakage and the monitor's per-cycle ripple | at most -35 |  | dBc |  |  |  | not measured (pending) |
| Lock from preset codes, worst output frequency | at most 20 |  | us |  |  |  | not measured (pending) |
| Least closed-loop bandwidth over the output frequencies (1 MHz nominal) | at least 0.7 |  | MHz |  |  |  | not measured (pending) |
| Greatest closed-loop bandwidth over the output frequencies (1 MHz nominal) | at most 1.4 |  | MHz |  |  |  | not measured (pending) |
| Least phase margin over the output frequencies | at least 45 |  | deg |  |  |  | not measured (pending) |
| Failed checks of the logic's bench | at most 0 |  |  |  |  |  | not measured (pending) |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured (pending) |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured (pending) |
| Design-rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured (pending) |
| Power of the routed logic at the typical library corner | at most 36 |  | mW |  |  |  | not measured (pending) |
| DTC integral non-linearity against its end-point line, all codes (architecture: INL <= 3 ps, DR5) | at most 3 | 1.96632 | ps | ss_hot | 1.2516 | 1.9663 | met on the schematic |
| Lowest frequency the bands reach with REF at 45 % duty, monitor on | at most 0.78 | 0.65127 | GHz | ff_cold | 0.36355 | 0.65127 | met on the schematic |
| Highest frequency the bands reach with REF at 55 % duty, monitor on | at least 1.03 | 1.21428 | GHz | ss_hot | 1.2143 | 1.8636 | met on the schematic |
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
| Pump's zero (FB - REF where the net charge a cycle is nil), worst over codes and VCTRL, the loop's REF and FB edges | at least -2.5, at most 2.5 | 19.163 | ps | ss_hot | 11.642 | 19.163 | missed on the schematic (pending) |
| Thevenin resistance of VREF | at most 5 | 4.7304 | kOhm | ss_hot | 3.354 | 4.7304 | met on the schematic |
| Thevenin resistance of VREFH | at most 5 | 4.50306 | kOhm | ss_hot | 3.1926 | 4.5031 | met on the schematic |
| Miscounted cycles of the divider alone, driven through a copy of the ring's buffer above the fastest ring (1.6 GHz or more at ff_cold) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Divider supply power alone at its test clock | at most 3 | 0.809437 | mW | ff_cold | 0.38469 | 0.80944 | met on the schematic |
| Output buffer's slowest 20-80 % rise into 200 fF | at most 80 | 62.7336 | ps | ss_hot | 44.7 | 62.734 | met on the schematic |
| Output buffer's slowest 20-80 % fall into 200 fF | at most 80 | 60.523 | ps | ss_hot | 36.509 | 60.523 | met on the schematic |
| Output buffer's supply power at 1 GHz into 200 fF | at most 4 | 1.32845 | mW | ff_cold | 1.1178 | 1.3284 | met on the schematic |
| pending/lock_cycles_typical |  |  |  |  |  |  | not measured |

The loop locks at every corner in both of its runs: the settling run's peak error over its last 64
cycles is 13.8, 5.6 and 18.4 ps (tt, ss_hot, ff_cold), and the transistor run holds lock before its
step with no count error at any corner. At ss_hot two cycles at −8.9 and −10.2 ps carry charge of
the wrong sign: the pump's zero at code 16 and VCTRL 0.80 V lies near −8 to −12 ps (`pump_zero`,
`lock_cycles`; DR28). supply_sensitivity misses: the replica line runs at 0.2 of the ring's current
density so that x can span the corners, and the lightly starved ring follows its current weakly, so
holding the line at REF's half period corrects only part of the ring's sensitivity (DR23).

What is not met or not built is listed, with its reason, in [`signoff/pending`](signoff/pending);
CI prints that list. Findings of the design reviews, with what covers each:
[the review table](doc/design_review.rst). Design failures with cause and mend:
[design failures](docs/failures.md). Run times: [verification](docs/verification.md). Block
figures and plots: [datasheet](docs/datasheet.md).

| plot | what | run |
|---|---|---|
| `docs/plots/tuning_tt.png`, `tuning_ss_hot.png`, `tuning_ff_cold.png` | the 64 bands' tuning, monitor on (REF 50 %) and bypassed | ring bench's logs in the sign-off run of 7e50712 |
| `docs/plots/lock_transient_tt.png` | VCTRL and FB − REF per cycle of the settling run at tt | `make demo` at 0df7909 |
| `docs/plots/lock_tt_transistor.png` | VCTRL and FB − REF per cycle of the whole transistor loop at tt | `make lock-tt` started at head be8bb1d (cells as at 03eeec2) |

## Tools the project needs

- **`signoff`**, this machine's sign-off command (`signoff help`). It is the project's sign-off:
  `signoff run signoff/kanto.toml` runs every bench at every corner and judges every row of the
  specification. Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus Verilog, the SKY130 kit under
  `$PDK_ROOT`, GNU make and Python 3 (NumPy; SciPy and matplotlib, installed by `make deps`).

## Commands

| command | what it does | time |
|---|---|---|
| `make test` | unit tests, the modulator's bench and co-simulation check, then `signoff run` with 16 workers; exits with signoff's status (what CI runs, `.ci/run`) | 3,091 s on 8 cores (7e50712) |
| `make unit` | the unit tests of every measurement alone (no ngspice) | about 2 s |
| `make demo [FREQ=0.85]` | the loop bench's block measurements and settling run at tt (0.80 to 1.00 GHz; anything else is refused), its lock transient in `build/demo/` | 12.7 minutes on one core (0df7909) |
| `make lock-tt` | the whole transistor loop at tt from a 2 ns phase error, 3 µs (not in CI) | 124 minutes on one core (be8bb1d) |
| `make dsm-test`, `make cosim-check` | the modulator's RTL bench and phase check; its co-simulation in ngspice | — |
| `make tables` | the kit's gm/ID and delay tables, in `build/tables/` | about a core-minute a corner |
| `make deps` | the pinned packages of `requirements.txt`, in `build/venv` | — |

`make test` gives signoff 16 workers on the 8 cores (`SIGNOFF_WORKERS`), so the three whole-loop
runs start at once while the block benches run at nice 10 beside them.

## Repository

| folder | holds |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `pll/` | the analog top |
| `rtl/` | the logic (SystemVerilog) |
| `tb/` | the modulator's bench, the co-simulation wrappers, the settling run's behavioural feedback path |
| `benches/` | ngspice decks and the benches that run them (the loop bench among them) |
| `model/` | the phase-domain model |
| `tools/` | the kit's tables, the tuning plot, the results table |
| `signoff/` | the configuration, the locked limits, the pending list |
| `tests/` | unit tests; `tests/cases/` inputs the project writes itself |
| `docs/` | datasheet, design failures, verification, plots |
| `doc/` | the review table |
| `Makefile`, `.ci/run` | the commands; CI |
