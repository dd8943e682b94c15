# kanto-clock

kanto-clock is a fractional-N ring PLL on SKY130 (1.8 V ±5 %, −40 to 105 °C) that makes any
frequency from 0.80 to 1.00 GHz from a 50 MHz on-die reference. It clocks the sampling of a data
converter that shares its die and its supply with noisy logic. Its own technique is an untrimmed
inverter-chain delay monitor on the ring's supply: a line of ring-stage replicas, starved from a
bias of its own, compared in time with REF's falling edge once a cycle, whose delay error becomes a
current added to or taken from the ring's bias, so that a supply step moves the ring much less.

It is product IP: hand-written SPICE cells on the kit's devices, synthesisable SystemVerilog for the
logic, plain ngspice decks as benches, and a sign-off configuration that judges every row of the
specification at three corners.

## Block diagram

```
        ┌───── logic: REF, DIVOUT, EARLY, LOCKWIN, VHI, VLO in; P, D, B, BYP, PRE, EN, PEN, FAST out ─────┐
        │ P[3:0]         D[8:0]            PEN             PRE                B[5:0]  BYP                 │
        ▼                  ▼                 ▼               ▼                  ▼      ▼                   │
FBCK ─► MMD ─DIVOUT─► DTC ─FB─► PFD ─UP,DN─► CP ─VCTRL─┬─ LF ◄─VREF      ┌──► RING ─CK─► BUF ─► CKOUT (200 fF)
 ▲                              ▲                      ├─ VWIN ─VHI,VLO   │     │ IREP
 │                       REF ───┴──► MONITOR ─ICOMP────┼──────────────────┤     │
 │                                     ▲  ▲ IREP ◄─────┼──────────────────┼─────┘
 │                            BIAS ─IB─┴──┴────────────┴─► CP, RING (IB filtered), VREF
 └──────────────────────────────────────────── FBCK ───────────────────────────────────┘
```

| block | file | what it is |
|---|---|---|
| bias | `cells/bias.spice` | constant-gm reference; IB_CP 15 µA, IB_RING and IB_MON 50 µA through a gate RC filter (FAST shorts it at start-up); VREF |
| pfd | `cells/pfd.spice` | tri-state PFD with a reset delay; EARLY and LOCKWIN for the logic; EN (= PEN) holds it in reset |
| cp | `cells/cp.spice` | current-steering charge pump, 75 µA, with a unity-gain buffer on the dummy node |
| lf | `cells/lf.spice` | passive second-order filter, R1 17 kΩ, C1 47 pF, C2 3.6 pF; PRE ties VCTRL and C1 to VREF |
| vwin | `cells/vwin.spice` | window comparator on VCTRL (VHI, VLO) |
| ring | `cells/ring.spice` | three-stage current-starved ring, 64 bands of binary MIM banks, V–I tuning, ICOMP summing node, IREP copy |
| monitor | `cells/monitor.spice` | the supply-noise compensation: replica delay line, time comparison with REF's falling edge, sample and hold, V–I into ICOMP; BYP bypasses it |
| mmd | `cells/mmd.spice` | Vaucher chain of four 2/3 cells, ratio 16 + P, first cell TSPC; DIVOUT high ≥ 4 ns |
| dtc | `cells/dtc.spice` | 9-bit switched-load digital-to-time converter, 3 thermometer MSBs |
| buf | `cells/buf.spice` | tapered CMOS buffer into the converter's 200 fF |
| analog top | `pll/kanto_pll.spice` | the cells wired as above (included by decks) |
| modulator | `rtl/kanto_dsm.sv` | 24-bit first-order modulator on DIVOUT's falling edge: P and the DTC code D for the same cycle |

## Results

@RESULTS@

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
  `$PDK_ROOT`, GNU make and Python 3 (NumPy; matplotlib for the plot, installed by `make deps`).

## Two commands

```
make demo            # the locked loop at tt, all blocks transistors, at 0.9961 GHz
make demo FREQ=0.85  # another output frequency (0.80 to 1.00 GHz; anything else is refused)
make test            # the modulator's bench, the co-simulation check, then signoff run (all corners)
```

`make demo` measures the DTC's gain and the ring's preset band at tt, then runs the whole transistor
loop (the modulator in co-simulation) started settled, printing its progress and its figures
(`lock_error_ps`, `power_mw`, ...) and writing the lock transient to `build/demo/lock_transient.png`.
It takes @DEMOTIME@ on one core. `make test` is what CI runs (`.ci/run`); it fails on SIGNOFF FAIL or
ERROR.

## Repository

`cells/` blocks · `pll/` analog top · `rtl/` logic · `tb/` the modulator's bench and co-simulation
wrapper · `benches/` ngspice decks and the block benches · `model/` the loop bench (and, later, the
phase-domain model) · `tools/tables.py` the kit's gm/ID and delay tables (`docs/tables/`) ·
`signoff/` the configuration, the locked limits and the pending list · `tests/` cases, fixtures and
fault patches · `docs/` datasheet, review table, failures, verification, plots · `Makefile` ·
`.ci/run`.
