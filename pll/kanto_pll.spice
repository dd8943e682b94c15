* kanto-clock analog top: the ten leaf cells wired as the architecture's block diagram.
* included by the whole-loop decks and never listed as a cell, so each leaf keeps its own
* schematic (and, once drawn, its own layout) in sign-off.

.subckt kanto_pll VDD VSS REF EN FAST PEN PRE PREH BYP B0 B1 B2 B3 B4 B5 ICP0 ICP1 ICP2 ICP3 ICP4 ICP5
+ P0 P1 P2 P3 D0 D1 D2 D3 D4 D5 D6 D7 D8 DIVOUT EARLY LOCKWIN VHI VLO CKOUT VCTRL FB
xbias VDD VSS EN FAST ib_cp ib_ring ib_mon vref vrefh vwhi vwlo bias
xpfd  VDD VSS PEN REF FB up upb dn dnb EARLY LOCKWIN pfd
xcp   VDD VSS up upb dn dnb ib_cp ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 VCTRL cp
xlf   VDD VSS VCTRL vref vrefh PRE PREH lf
xvwin VDD VSS EN VCTRL vwhi vwlo VHI VLO vwin
xring VDD VSS VCTRL vref ib_ring icomp B0 B1 B2 B3 B4 B5 ck fbck ring
xmon  VDD VSS REF ib_mon BYP icomp monitor
xmmd  VDD VSS fbck P0 P1 P2 P3 DIVOUT mmd
xdtc  VDD VSS DIVOUT D0 D1 D2 D3 D4 D5 D6 D7 D8 FB dtc
xbuf  VDD VSS ck EN CKOUT buf
.ends kanto_pll
