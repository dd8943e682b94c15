* model bench: the divider at ratio 18 clocked near 0.9 GHz; a run for the edge nodes' slopes on
* the path from CKIN's edge to DIVOUT's rise, or one node held at mid-swing with its driver's
* inputs at their levels after the edge, for .noise
xmmd vdd 0 ckin p0 p1 p2 p3 divout mmd
vdd vdd 0 {vdd}
vp0 p0 0 0
vp1 p1 0 {vdd}
vp2 p2 0 0
vp3 p3 0 0
rp0 p0 0 10k
rp1 p1 0 10k
rp2 p2 0 10k
rp3 p3 0 10k
cdiv divout 0 13f   $ the dtc's input and the logic's flop, as in the loop's divider deck
@SOURCES@
.options method=trap
.control
@CONTROL@
.endc
