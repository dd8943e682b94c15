* ring bench: the monitor's servo with the bias cell, the ring's ICOMP side standing in for the ring
.options method=trap
VDD VDD 0 @VDD@
XBIAS @BIAS@ bias
VIBCP IBCP 0 0
VLD LD 0 @VDD@
@MONITOR@
* the ring's input diode on IB_RING, and its ICOMP: 50 uA (the ring's filtered copy) into the 8/1 diode
XMIBR IBR IBR 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
IICOMP VDD ICR @IB@
XMC ICR ICR 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 kOhm meter: a 0 V source there closed a loop of capacitors and a source
RMETER ICR ICOMP 1k
* 50 ps ceiling: runs at 100 ps settled the ss_hot sinks about 0.1 uA away
.tran 20p @TSTOP@ 0 50p
* the meter's ends over the last two 100 ns, and the cell's nodes at the last REF rise
@MEAS@
