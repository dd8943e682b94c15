# kanto-clock: verification runs and their times

What was run, on what, how long it took, and what it showed. Each figure names its run. Times are
wall-clock seconds on this project's machine kind (8 cores, shared with other runs unless said), one
ngspice thread a run.

## Whole-loop runs (bench `loop`, `model/loop.py`)

A whole-loop run is three steps at one corner: the DTC's gain (17 codes, one short transient), the
ring's preset band (a binary search over the band code at VCTRL = 0.9 V, each a 60 ns transient of
ring, monitor and bias, then two more control voltages), and the whole transistor deck in two passes:
a probe of 100 ns with the pump off that finds the feedback edges' phase, then the measured run
(PEN released just before the first aligned REF edge, 8 cycles to settle, 64 cycles measured).

@LOOPRUNS@

## The development runs that closed the loop

@DEVRUNS@

## `.ci/run`

@CIRUN@
