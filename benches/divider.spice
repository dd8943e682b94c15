* Divider on the ring: the ring fed by the bias cell, with the monitor in one of its two extreme
* states, at one band code and one control voltage. Placeholders @...@ are filled by benches/divider.py.
.options method=trap reltol=2e-3 vntol=1e-5 abstol=1e-10
* tolerances as the loop decks': edges move a few ps, and the bench counts periods
VDD vdd 0 {vdd}
* bias: enabled, filters not shorted (FAST = 0); the transient starts from the DC operating point,
* where the filter nodes are settled
VEN en 0 {vdd}
VFAST fast 0 0
XBIAS vdd 0 en fast ibcp ibring ibmon vref vrefh vwhi vwlo bias
* the pump's input diode stands in as a resistor (15 uA at about 0.5 V)
RCP ibcp 0 33k
@MONITOR@
* ring at the band code and control voltage of the setting
VCTRL vctrl 0 @VCTRL@
@BANDS@
XRING vdd 0 vctrl vref ibring icomp b0 b1 b2 b3 b4 b5 ck fbck ring
* CK drives the output buffer's input
CCK ck 0 10f
* the divider, on FBCK and its own supply
VDDM vddm 0 {vdd}
XMMD vddm 0 fbck p0 p1 p2 p3 divout mmd
* DIVOUT load: the DTC's input (10 fF) and the logic's flip-flop and wire (3 fF)
CDIV divout 0 13f
@PSEQ@
* start the ring
.ic @RINGIC@
.save v(done) v(fbck) v(divout) v(p0) v(p1) v(p2) v(p3) i(vddm)
.control
stop when v(done) > @HALF@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(fbck) v(divout) v(p0) v(p1) v(p2) v(p3) i(vddm)
.endc
