* pump bench, leakage: pump with both switches off, and the loop filter's gates off, at the corner
vdd vdd 0 {vdd}
ib vdd ib 15u
vc vctrl 0 0.9
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd 0 up upb dn dnb ib vctrl cp
* loop filter: PRE = 0, VREF at 0.9 V; its VCTRL and nc1 pins forced to the same voltage as the pump's
vref vref 0 0.9
vpre pre 0 0
vlc lfc 0 0.9
xlf vdd 0 lfc vref pre lf
.options method=trap
.control
let k = 0
compose vlist values 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
let ileak = vector(9)
let ilf = vector(9)
while k < 9
  alter vc dc = vlist[k]
  alter vlc dc = vlist[k]
  op
  let ileak[k] = i(vc)
  let ilf[k] = i(vlc)
  let k = k + 1
end
wrdata {{OUT}} ileak ilf
.endc
