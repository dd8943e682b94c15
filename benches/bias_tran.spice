* bias bench, start-up and preset: EN rises at 1 us with FAST = 1 (the sequencer's BIAS state);
* at 20 us FAST falls; at 22 us PRE ties a 47 pF C1, left at 0 V, to VREF through 500 Ohm
* (the loop filter's switch, an ideal switch here).
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vfast fast 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vpre pre 0 pwl(0 0 22u 0 22.001u 1)
x1 vdd 0 en fast cp ring mon vref vrefh vwhi vwlo bias
vcp cp cpd 0
vr ring rd 0
vm mon md 0
xlc cpd cpd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xlr rd rd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xlm md md 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
spre vref c1 pre 0 swpre
.model swpre sw vt=0.5 vh=0 ron=500 roff=1e12
c1 c1 0 47p ic=0
.options method=trap
.ic v(c1)=0
.control
tran 10n 26u 0 20n uic
* settled values as 1 us means (the trapezoidal rule rings on the stiff load nodes' currents)
meas tran ib_end avg i(vr) from=18.9u to=19.9u
meas tran ib_mon_end avg i(vm) from=18.9u to=19.9u
meas tran ib_cp_end avg i(vcp) from=18.9u to=19.9u
let ib99 = 0.99*ib_end
meas tran t_ring99 when i(vr)=ib99 rise=1 from=1u
let ib_mon99 = 0.99*ib_mon_end
meas tran t_mon99 when i(vm)=ib_mon99 rise=1 from=1u
let ib_cp99 = 0.99*ib_cp_end
meas tran t_cp99 when i(vcp)=ib_cp99 rise=1 from=1u
let startup_us = (t_ring99 - 1u)*1e6
let startup_mon_us = (t_mon99 - 1u)*1e6
let startup_cp_us = (t_cp99 - 1u)*1e6
meas tran vref_end find v(c1) at=25.9u
meas tran vwhi_end find v(vwhi) at=19.9u
meas tran vwlo_end find v(vwlo) at=19.9u
let vsettle = vref_end - 1m
meas tran t_settle when v(c1)=vsettle rise=1 from=22u
let vref_settle_us = (t_settle - 22u)*1e6
meas tran ib_fastoff avg i(vr) from=21u to=22u
let fast_step_pct = 100*(ib_fastoff - ib_end)/ib_end
print startup_us startup_mon_us startup_cp_us vref_settle_us fast_step_pct
.endc
