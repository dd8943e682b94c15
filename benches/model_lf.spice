* model bench: VREF and VREFH from the bias cell (the filter's R1, C1 and C2 come from the blocks'
* admittance fit, blocks.measure_filter)
xbias vdd 0 en 0 ibcp ibring ibmon vref vrefh vwhi vwlo bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcp ibcp 0 0.6
vring ibring 0 0.7
vmon ibmon 0 0.7
.options method=trap
.control
op
let vref_v = v(vref)
let vrefh_v = v(vrefh)
print vref_v vrefh_v
.endc
