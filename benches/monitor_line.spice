* replica line alone: its base diode fed x IB_MON by an ideal source, launched by one rising edge
.options method=trap
.param x=1
VDD VDD 0 @VDD@
IX VDD LX {x*50u}
XD LX LX 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VIN IN 0 pwl(0 0 2n 0 2.05n @VDD@)
* a source that drives only gates gets a load (time step too small otherwise)
RLIN IN 0 10k
XLINE VDD 0 LX IN OUT monitor_line
.control
@SWEEP@
.endc
