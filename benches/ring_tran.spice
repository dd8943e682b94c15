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
.tran 20p {TSTOP}
{MEAS}
