* kanto-clock analog top: the ten leaf cells wired as the architecture's block diagram.
* Included by the whole-loop decks (model/loop.py writes them); never listed as a cell, so that each
* leaf keeps its own schematic (and, once drawn, its own layout) in sign-off.
*
* Ports, grouped:
*   supply        VDD VSS
*   reference     REF (50 MHz, CMOS levels, on-die)
*   from logic    EN FAST PEN PRE BYP  B0..B5 (band)  P0..P3 (ratio 16 + P)  D0..D8 (DTC code)
*   to logic      DIVOUT EARLY LOCKWIN VHI VLO
*   output        CKOUT (the data converter's sampling clock; its 200 fF load is the deck's)
*   observation   VCTRL FB (nets a deck probes; nothing drives them from outside)
*
* Signal path: RING.FBCK -> MMD -> DIVOUT -> DTC -> FB -> PFD (with REF) -> UP/DN -> CP -> VCTRL,
* filtered by LF, tuning RING; RING.CK -> BUF -> CKOUT. The monitor compares its replica line with
* REF and returns ICOMP into the ring's stage mirror; IREP is the ring's copy of IB + V-I for the
* monitor's V-I tail. The bias cell feeds the pump (IB_CP), the ring (IB_RING, filtered), the
* monitor (IB_MON, filtered) and the filter's preset level VREF. PEN holds the PFD in reset (no
* pump current) during SEARCH; EN powers bias, window comparator and output buffer.

.subckt kanto_pll VDD VSS REF EN FAST PEN PRE BYP B0 B1 B2 B3 B4 B5 P0 P1 P2 P3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 DIVOUT EARLY LOCKWIN VHI VLO CKOUT VCTRL FB
xbias VDD VSS EN FAST ib_cp ib_ring ib_mon vref bias
xpfd  VDD VSS PEN REF FB up upb dn dnb EARLY LOCKWIN pfd
xcp   VDD VSS up upb dn dnb ib_cp VCTRL cp
xlf   VDD VSS VCTRL vref PRE lf
xvwin VDD VSS EN VCTRL VHI VLO vwin
xring VDD VSS VCTRL ib_ring icomp irep B0 B1 B2 B3 B4 B5 ck fbck ring
xmon  VDD VSS REF ib_mon BYP irep icomp monitor
xmmd  VDD VSS fbck P0 P1 P2 P3 DIVOUT mmd
xdtc  VDD VSS DIVOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 FB dtc
xbuf  VDD VSS ck EN CKOUT buf
.ends kanto_pll
