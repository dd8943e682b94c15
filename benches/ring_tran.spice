* ring bench: bias, ring and monitor; REF 50 MHz; the band code and VCTRL step on PWL sources.
* Filled in by benches/ring.py: supply, REF high time, BYP level, the PWL of VCTRL and of the six band bits, the measures and the stop time.
.options method=trap
VDD VDD 0 {VDD}
* bias cell: enabled, filters not shorted; its DC point (GFILT, VBP) is the transient's operating point
XBIAS VDD 0 VDD 0 IBCP IBR IBM VREF bias
VIBCP IBCP 0 0
* REF: 50 MHz, duty THIGH/20 ns, 50 ps edges
VREFCK REF 0 pulse(0 {VDD} 0 50p 50p {THIGH} 20n)
VBYP BYP 0 {BYP}
VCTRL VC 0 pwl({VC})
VB0 B0 0 pwl({B0})
VB1 B1 0 pwl({B1})
VB2 B2 0 pwl({B2})
VB3 B3 0 pwl({B3})
VB4 B4 0 pwl({B4})
VB5 B5 0 pwl({B5})
* every ideal source here drives gates only (band bits, VCTRL, REF, BYP): each gets 10 kOhm to each rail
* (VCTRL, never at a rail, to ground only), so that its branch current is never a pure gate-charge current. Without them the runs stopped with
* "time step too small" at a breakpoint (a REF edge or the end of a VCTRL ramp), the trouble named on the
* B5 or BYP source: a source current made only of gate charge has the 1 pA absolute tolerance on a
* difference of charges over the (breakpoint-shortened) step, and Newton never met it (KLU, gmin 1e-10,
* abstol 1e-10, xmu 0.45, itl4 100, tmax 10 ps and 100 ohm in series all failed; these loads passed).
* The loads hang between 0 and a separate rail LD (not VDD, so the supply power measure stays the cells'); nothing
* in the cells sees them.
VLD LD 0 {VDD}
RLHB0 B0 LD 10k
RLLB0 B0 0 10k
RLHB1 B1 LD 10k
RLLB1 B1 0 10k
RLHB2 B2 LD 10k
RLLB2 B2 0 10k
RLHB3 B3 LD 10k
RLLB3 B3 0 10k
RLHB4 B4 LD 10k
RLLB4 B4 0 10k
RLHB5 B5 LD 10k
RLLB5 B5 0 10k
RLLVC VC 0 10k
RLHREF REF LD 10k
RLLREF REF 0 10k
RLHBYP BYP LD 10k
RLLBYP BYP 0 10k
XRING VDD 0 VC IBR RCOMP RREP B0 B1 B2 B3 B4 B5 CK FBCK ring
XMON VDD 0 REF IBM BYP MREP MCOMP monitor
* current meters, 1 kOhm each (a 0 V source closed a loop of capacitors and a source: time step too
* small): ICOMP = V(MCOMP, RCOMP)/1k positive when sourced by the monitor; IREP = V(MREP, RREP)/1k
* positive when sunk by the ring. Both ends are current sources, so the 1 kOhm changes no current.
RICOMP MCOMP RCOMP 1k
RIREP MREP RREP 1k
* loads: CK into `buf` (about 15 fF), FBCK into the divider's TSPC stage (about 10 fF)
CCK CK 0 15f
CFB FBCK 0 10f
* start the ring off its symmetric DC point
.ic v(xring.n1)=0 v(xring.n2)={VDD} v(xring.n3)=0
* the monitor's integrator and sampled nodes float in the operating point (about 1.58 V): start them at VR's
* settled level, 0.63 VDD (1.13 V at tt)
.ic v(xmon.int)={VIC} v(xmon.hold)={VIC} v(xmon.vrs)={VIC}
.tran 20p {TSTOP} 0 {TMAX}
{MEAS}
