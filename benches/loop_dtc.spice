* loop bench, step 1: the DTC's delay at nine codes, for the modulator's gain G (model/loop.py fills @...@)
* IN is DIVOUT-like: a 50 MHz clock through an inverter pair; D steps to the next code at mid-low.
.options method=trap
* vdd comes from the corner's header ($SIGNOFF_HEADER): a .param vdd here would override it
Vdd vdd 0 {vdd}
Vclk clk0 0 PULSE(0 {vdd} 5n 50p 50p 10n 20n)
xi1 vdd 0 clk0 clkb loop_inv
xi2 vdd 0 clkb in loop_inv
.subckt loop_inv VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends loop_inv
@DBITS@
xdtc vdd 0 in d0 d1 d2 d3 d4 d5 d6 d7 d8 out dtc
Cfb out 0 5f
.tran 10p @STOP@
@MEAS@
