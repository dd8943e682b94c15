* model bench: the ring frozen at points of its cycle, its stage nodes and starver gates held
* the supply's ac value only names an input for .noise; onoise does not depend on it
Vdd vdd 0 {vdd} ac 1
Vctl vctrl 0 @VREF@
Vvref vref 0 @VREF@
Iib vdd ib_ring @IB@
@BITS@
@CELLS@
Cck ck 0 15f
Cfbck fbck 0 10f
* the holding sources take each node's noise current; the CCVS turn it into a voltage for .noise
Vn1 xring.n1 0 0
Vn2 xring.n2 0 0
Vn3 xring.n3 0 0
Vs xring.s 0 0
Vt xring.t 0 0
Hn1 hn1 0 Vn1 1
Hn2 hn2 0 Vn2 1
Hn3 hn3 0 Vn3 1
.control
@RUNS@
.endc
