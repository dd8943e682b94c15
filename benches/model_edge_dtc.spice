* model bench: the DTC at a mid code, its input rising; a run for the edge nodes' slopes, or one
* node held at mid-swing with its driver's inputs at their levels after the edge, for .noise
xdtc vdd 0 in d0 d1 d2 d3 d4 d5 d6 d7 d8 out dtc
vdd vdd 0 {vdd}
cfb out 0 5f   $ the pfd's input, as in the loop's dtc deck
@SOURCES@
.options method=trap
.control
@CONTROL@
.endc
