* DTC bench deck (benches/dtc.py fills @...@)
* IN has the loop's DIVOUT timing: high @THIGH@ ns, low @TLOW@ ns; D changes @TCHG@ ns after IN falls.
.options method=trap trtol=1 reltol=@RELTOL@
VDD vdd 0 {vdd}
VSS vss 0 0
@INSOURCE@
@DSOURCES@
* the DTC on its own supply source, for its power
VDUT vddd 0 {vdd}
XDUT vddd vss in d0 d1 d2 d3 d4 d5 d6 d7 d8 out dtc
* the PFD's FB input and its wire
CL out 0 5f
.save v(in) v(out) i(vdut)
.control
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(in) v(out) i(vdut)
.endc
