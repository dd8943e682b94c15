# kanto-clock

kanto-clock is a fractional-N ring PLL on SKY130 (1.8 V ±5 %, −40 to 105 °C) that makes any
frequency from 0.80 to 1.00 GHz from a 50 MHz on-die reference. It clocks the sampling of a data
converter that shares its die and its supply with noisy logic. Its own technique is an untrimmed
delay monitor on the ring's supply: a line of ring-stage replicas, starved from a bias of its own,
whose edge a servo holds at REF's falling edge (half the reference period) by taking a fraction x of
its current away; the same fraction x is taken from the ring's base current, so that the ring's
stage delay is pinned to REF's period as far as stage and replica match.

It is product IP: hand-written SPICE cells on the kit's devices, synthesisable SystemVerilog for the
logic, plain ngspice decks as benches, and a sign-off configuration that judges every row of the
specification at three corners.

## Block diagram

```
   logic: REF, DIVOUT, EARLY, LOCKWIN, VHI, VLO in; P, D, B, ICP[5:0], BYP, PRE, PREH, EN, PEN, FAST out

FBCK ─► MMD ─DIVOUT─► DTC ─FB─► PFD ─UP,DN─► CP ─VCTRL─┬──────────────────────► RING ─CK─► BUF ─► CKOUT (200 fF)
 ▲       ▲ P[3:0]      ▲ D[8:0] ▲     PEN      ▲ ICP    ├─ LF ◄─ VREF, VREFH      ▲ ▲ B[5:0]  │
 │                              │                       └─ VWIN ─► VHI, VLO      │ │          │
 │                       REF ───┴──────────────────────────► MONITOR ─ICOMP──────┘ │          │
 │                                                             ▲ BYP               │          │
 │            BIAS ─► IB_CP (CP), IB_RING (RING), IB_MON (MONITOR), VREF, VREFH, VWHI, VWLO    │
 └──────────────────────────────────────────── FBCK ◄──────────────────────────────────────────┘
```

| block | file | what it is |
|---|---|---|
| bias | `cells/bias.spice` | constant-gm core for IB_RING and IB_MON (50 µA each through one gate RC filter, FAST shorts it); a PNP-based supply-independent current for IB_CP (15 µA, in the filter's R1 poly, so Icp·R1 tracks) and the window's thresholds VWHI, VWLO; VREF ≈ 0.9 V and VREFH = VREF + 0.2 V from one string |
| pfd | `cells/pfd.spice` | tri-state PFD with a reset delay (≥ 190 ps at the pump's ports); EARLY from its own edge order; LOCKWIN; EN (= PEN) holds it in reset |
| cp | `cells/cp.spice` | current-steering pump, Icp = 3.125 µA·(code + 1) from ICP[5:0] (75 µA at code 23); its PMOS gate a replica of the sink, the dummy node held at VCTRL |
| lf | `cells/lf.spice` | passive second-order filter, R1 17 kΩ, C1 47 pF, C2 3.6 pF; PRE ties VCTRL and C1 to VREF, PRE with PREH to VREFH |
| vwin | `cells/vwin.spice` | window comparator on VCTRL against VWHI and VWLO (VHI, VLO) |
| ring | `cells/ring.spice` | three-stage current-starved ring, 64 bands of binary MIM banks with off plates held at VOFF; IB_RING's copy filtered on its gate; base current = the ICOMP diode's x·IB_RING; VCTRL against VREF steers 0 to 1.5 of the base |
| monitor | `cells/monitor.spice` | the servo: ten ring-stage replicas starved from x·IB_MON, their edge timed against REF's fall, a pump into a sampled servo node whose voltage sets the matched sinks at its own line and at ICOMP (x ≥ 0.25); BYP holds x = 1 |
| mmd | `cells/mmd.spice` | Vaucher chain of four 2/3 cells, ratio 16 + P, first cell TSPC; DIVOUT retimed on cell 0's output |
| dtc | `cells/dtc.spice` | 9-bit switched-load DTC, 3 thermometer MSBs, buffered inputs and a static decoder, precharged before D changes |
| buf | `cells/buf.spice` | tapered CMOS buffer into the converter's 200 fF |
| analog top | `pll/kanto_pll.spice` | the cells wired as above (included by decks, never listed as a cell) |
| modulator | `rtl/kanto_dsm.sv` | 24-bit first-order modulator on DIVOUT's falling edge: P and the DTC code D for the same cycle |

## Results

From `signoff run signoff/kanto.toml`, run by `.ci/run` on a clean clone of commit 8b682b8 on
2026-12-20 with an empty HOME (corners tt, ss_hot = ss 1.71 V 105 °C, ff_cold = ff 1.89 V −40 °C;
schematics with wire loads; 5,032 s on 8 cores). Verdict of that run: **SIGNOFF FAIL**, for one
item only: `divider_ratios` missed at ff_cold (4 miscounted cycles) and was not on the pending list.
The divider deck was changed after the run and its row is now pending (ff_cold 2, tt and ss_hot 0,
by `signoff sim` at each corner; see `signoff/pending`); every other unmet or unmeasured row was on
the pending list. "Worst" is the worst corner's figure. Nothing here is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency that the bands reach (ring bench, compensation on) | at most 0.78 | 0.57324 | GHz | ff_cold | 0.33331 | 0.57324 | met on the schematic |
| Highest frequency that the bands reach (ring bench, compensation on) | at least 1.03 | 1.1497 | GHz | ss_hot | 1.1497 | 1.2215 | met on the schematic |
| Least overlap of two adjacent bands, as a share of their band step | at least 30 | -49.283 | % | ss_hot | -49.283 | 497.55 | missed on the schematic |
| Ring frequency change per 1 % of supply, compensation on, worst of 0.8, 0.9 and 1.0 GHz (absolute) | at most 0.25 |  | %/% |  |  |  | not measured |
| The same with the monitor bypassed (a bare ring moves about 1 %/%) | no limit |  | %/% |  |  |  | not measured (stretch) |
| Whole transistor loop, fractional output near 1 GHz: peak phase error over 64 reference cycles once locked | at most 50 | 3912.6 | ps | ff_cold | 55.836 | 3912.6 | missed on the schematic |
| Model against transistors on the phase-error response to a reference phase step (RMS difference over RMS response) | at most 20 |  | % |  |  |  | not measured |
| Power of the locked transistor loop near 1 GHz, output buffer and its load included | at most 36 | 5.2447 | mW | tt | 5.2447 | 5.2447 | met on the schematic |
| Peak phase error after a 36 mV supply step with 1 ns edges, compensation on, over the same with the monitor bypassed | at most 0.5 |  |  |  |  |  | not measured |
| Peak phase error after the supply step, compensation on | no limit |  | ps |  |  |  | not measured (stretch) |
| Peak phase error after the supply step, monitor bypassed | no limit |  | ps |  |  |  | not measured (stretch) |
| Delay range of the DTC from its least to its greatest code | at least 1.5 | 1.6025 | ns | ff_cold | 1.6025 | 1.9554 | met on the schematic |
| Miscounted output cycles over every ratio 16 to 21, driven by the ring at its fastest and at its slowest setting | at most 0 | 4 |  | ff_cold | 0 | 4 | missed on the schematic |
| Integrated jitter 10 kHz to 25 MHz, random and deterministic, worst output frequency | at most 15 |  | ps |  |  |  | not measured |
| Stretch: integrated jitter 10 kHz to 25 MHz, worst output frequency | at most 12 |  | ps |  |  |  | not measured (stretch) |
| Worst fractional spur after LMS calibration of the DTC gain, worst output frequency | at most -30 |  | dBc |  |  |  | not measured |
| Reference spur from the pump bench's ripple and leakage and the monitor's per-cycle ripple | at most -35 |  | dBc |  |  |  | not measured |
| Lock from preset codes, worst output frequency | at most 20 |  | us |  |  |  | not measured |
| Least closed-loop bandwidth over the output frequencies (1 MHz nominal) | at least 0.7 |  | MHz |  |  |  | not measured |
| Greatest closed-loop bandwidth over the output frequencies (1 MHz nominal) | at most 1.4 |  | MHz |  |  |  | not measured |
| Least phase margin over the output frequencies | at least 45 |  | deg |  |  |  | not measured |
| Failed checks of the logic's bench | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Design-rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Power of the routed logic at the typical library corner | at most 36 |  | mW |  |  |  | not measured |
| DTC integral non-linearity against its end-point line, all codes (architecture: INL <= 3 ps, DR5) | at most 3 | 4.5513 | ps | ss_hot | 4.1283 | 4.5513 | missed on the schematic |
| Lowest frequency the bands reach with REF at 45 % duty, monitor on | at most 0.78 | 0.4575 | GHz | tt | 0.33331 | 0.4575 | met on the schematic |
| Highest frequency the bands reach with REF at 55 % duty, monitor on | at least 1.03 | 1.1497 | GHz | ss_hot | 1.1497 | 1.4973 | met on the schematic |
| Lowest frequency the bands reach, monitor bypassed | at most 0.78 | 0.58774 | GHz | ff_cold | 0.30387 | 0.58774 | met on the schematic |
| Highest frequency the bands reach, monitor bypassed | at least 1.03 | 1.09 | GHz | ss_hot | 1.09 | 1.7197 | met on the schematic |
| Least overlap of adjacent bands as a share of their step, monitor bypassed | at least 30 | 1.6567 | % | ss_hot | 1.6567 | 416.65 | missed on the schematic |

The whole-loop row `lock` is **not met**: in this run the tt loop held without a slip but peaked at
**55.8 ps** (limit 50): the error starts at −15 ps after PEN, grows to −55 ps at about 1 µs and is
back to −37 ps by the 64th measured cycle, while VCTRL falls 4.5 mV. The ring creeps about 0.044 %
faster over the 1.5 µs after any start (a cause not yet found, see `docs/failures.md`), and the loop's
filter must follow that ramp, which costs a steady DN phase of about 35 ps. ss_hot peaked at 98.7 ps
(no slip; the ring's tuning there is only 26 MHz/V); ff_cold 3,913 ps without a counted slip: the
probe's VCTRL correction overshot (21 mV moved the ring in the whole deck from −0.64 % to +0.95 %,
750 MHz/V against the ring deck's 305 MHz/V), so the loop started 0.95 % fast. The lock transient at
tt of this run is `docs/plots/lock_transient_tt.png`; the ring's tuning at tt (run of c14c586)
`docs/plots/tuning_tt.png`.

What is not met or not built yet is listed, with its reason, in [`signoff/pending`](signoff/pending);
CI prints that list. The project's review table (findings DR1–DR12 of the design review and what
covers each) is [`docs/review.md`](docs/review.md); the cases of the second review are in
[`doc/design_review.rst`](doc/design_review.rst); design failures met on the way, with cause and
fix, in [`docs/failures.md`](docs/failures.md); run times in [`docs/verification.md`](docs/verification.md).

## Tools the project needs

- **`signoff`**, this machine's sign-off command (`signoff help`). It is the project's sign-off:
  `signoff run signoff/kanto.toml` runs every bench at every corner and judges every row of the
  specification. Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus Verilog, the SKY130 kit under
  `$PDK_ROOT`, GNU make and Python 3 (NumPy; matplotlib for the plots, installed by `make deps`).

## Commands

```
make demo            # the loop bench's block measurements and settling run at tt, 0.9961 GHz
make demo FREQ=0.85  # another output frequency (0.80 to 1.00 GHz; anything else is refused)
make test            # unit tests, the modulator's bench and co-simulation check, then signoff run
make unit            # the unit tests of every measurement alone (no ngspice, about 2 s)
make lock-tt         # the whole transistor loop at tt from a 2 ns phase error, 3 us (not in CI)
make tables          # the kit's gm/ID and delay tables, in build/tables/
```

`make demo` measures the DTC's per-code delay, the divider's delay and the ring's band and Kvco at
tt, then runs the settling run (the oscillator and dividers behavioural, fitted to those
measurements; bias, PFD, pump, filter and window comparator transistors; the modulator in Icarus)
from a 2 ns phase error for 6 µs, prints its progress and `settle_error_ps`, and writes the lock
transient to `build/demo/lock_transient.png`. It took about 25 minutes on one core at tt
(2026-12-21), over the 15 minutes it is meant to take (pending, `loop_demo_time`). `make test` is
what CI runs (`.ci/run`), and it exits with `signoff run`'s own status.

## Repository

`cells/` blocks · `pll/` analog top · `rtl/` logic · `tb/` the modulator's bench, the co-simulation
wrappers and the settling run's behavioural feedback path · `benches/` ngspice decks and the benches
(the loop bench among them) · `model/` the phase-domain model (not written yet) · `tools/` the kit's
tables and the tuning plot · `signoff/` the configuration, the locked limits and the pending list ·
`tests/` unit tests, their cases · `docs/` datasheet, design failures, verification, plots ·
`doc/design_review.rst` the review table · `Makefile` · `.ci/run`.
