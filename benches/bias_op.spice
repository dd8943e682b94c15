* bias bench, operating point: the cell at the corner's supply times @SCALE@, EN = @EN@, FAST = 0,
* each output into a diode-connected NMOS of its consumer's kind (1/0.5 um, m = 2 for the pump,
* m = 5 for the ring and the monitor: 0.6-0.9 V at their currents).
.param scale=@SCALE@
vsup vdd 0 {vdd*scale}
ven en 0 {@EN@*vdd*scale}
vfast fast 0 0
x1 vdd 0 en fast cp ring mon vref vrefh vwhi vwlo bias
vcp cp cpd 0
vr ring rd 0
vm mon md 0
xlc cpd cpd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xlr rd rd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xlm md md 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
iref vref 0 0
irefh vrefh 0 0
.options method=trap
.control
op
let ib_cp_ua = i(vcp)*1e6
let ib_ring_ua = i(vr)*1e6
let ib_mon_ua = i(vm)*1e6
let vref_v = v(vref)
let vrefh_v = v(vrefh)
let vwhi_v = v(vwhi)
let vwlo_v = v(vwlo)
let power_mw = -i(vsup)*v(vdd)*1e3
let v_vbp = v(x1.vbp)
let v_gfilt = v(x1.gfilt)
let v_n1 = v(x1.n1)
let v_su = v(x1.su)
let v_ring = v(rd)
let v_cp = v(cpd)
print ib_cp_ua ib_ring_ua ib_mon_ua vref_v vrefh_v vwhi_v vwlo_v power_mw v_vbp v_gfilt v_n1 v_su v_ring v_cp
* Thevenin resistance of VREF and VREFH: 10 uA drawn from each in turn
alter iref dc = 10u
op
let vref_thev_kohm = (op1.vref_v - v(vref)) / 10u / 1k
print vref_thev_kohm
alter iref dc = 0
alter irefh dc = 10u
op
let vrefh_thev_kohm = (op1.vrefh_v - v(vrefh)) / 10u / 1k
print vrefh_thev_kohm
.endc
