* loop bench: the pump's current at the loop's code and VCTRL. copy A (switches off) takes IB_CP
* from the bias cell and sets its gate PG and dummy node VD; B (UP and DN on) and C (DN alone) get
* A's bias current and hold its PG and VD, as in a pulse much shorter than their settling.
.options method=trap
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Rlen en 0 10k
Vfast fast 0 0
Rlfast fast 0 10k
@BIAS@
Rring ib_ring 0 16k
Rmon ib_mon 0 16k
vmib ib_cp iba 0
vc vctrl 0 @VCTRL@
vh hi 0 {vdd}
@CODE@
xa vdd 0 0 hi 0 hi iba @BITS@ vctrl cp
fb vdd ibb vmib 1
vsb vctrl cb 0
xb vdd 0 hi 0 hi 0 ibb @BITS@ cb cp
epb xb.pg 0 xa.pg 0 1
evb xb.vd 0 xa.vd 0 1
fc vdd ibc vmib 1
vsc vctrl cc 0
xc vdd 0 0 hi hi 0 ibc @BITS@ cc cp
epc xc.pg 0 xa.pg 0 1
evc xc.vd 0 xa.vd 0 1
.control
op
let ib_cp = i(vmib)
let i_b = i(vsb)
let i_c = i(vsc)
print ib_cp i_b i_c
.endc
