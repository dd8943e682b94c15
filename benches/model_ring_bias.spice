* model bench: the ring's current path at its operating point, the servo's held nodes at their level
* the supply's ac value only names an input for .noise; onoise does not depend on it
Vdd vdd 0 {vdd} ac 1
Ven en 0 {vdd}
Vfast fast 0 0
Vbyp byp 0 0
Vref ref 0 0
Vctl vctrl 0 @VREF@
@BITS@
@CELLS@
Cck ck 0 15f
Cfbck fbck 0 10f
Rcp ib_cp 0 40k
Rlen en 0 10k
Rlfast fast 0 10k
Rlbyp byp 0 10k
Vvh xmon.vh 0 @VH@
Vvi xmon.vi 0 @VI@
* relative starving current: half the NMOS starvers' gm/ID times v(s), half the PMOS ones' times -v(t)
Esn rn 0 xring.s 0 1
Etp rel rn xring.t 0 -1
.control
op
let gn = abs(@m.xring.xmns.msky130_fd_pr__nfet_01v8[gm] / @m.xring.xmns.msky130_fd_pr__nfet_01v8[id])
let gp = abs(@m.xring.xmpt.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xring.xmpt.msky130_fd_pr__pfet_01v8_lvt[id])
let hn = gn / 2
let hp = -gp / 2
let cvi = @c.xmon.xci.c1[capacitance]
let cvh = @c.xmon.xch.c1[capacitance]
print gn gp cvi cvh
alter esn gain = $&hn
alter etp gain = $&hp
noise v(rel) vdd dec @PPD@ @FMIN@ @FMAX@ 1
set filetype=ascii
setplot noise1
write @RAW@
.endc
