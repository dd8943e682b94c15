* no monitor: IB_MON into its twin of the ring's input diode, ICOMP sunk by a source
XMIBM IBM IBM 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ISINK ICOMP 0 @ISINK@
