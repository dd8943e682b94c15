* bias bench, filter and noise: an AC ripple on VDD moves the core's gate VBP against VDD; the
* filter node GFILT follows it as 1/(1 + sRC): H = (v(gfilt) - v(vdd)) / (v(vbp) - v(vdd)). Then the
* cell's own output noise of IB_RING, as relative current noise S_I/I^2 at 10 kHz and 1 MHz: the
* ring output drives a noiseless 0.83 V source (the ring diode's voltage) whose current a CCVS
* reads, so the consumer's diode adds nothing.
vsup vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
vfast fast 0 0
x1 vdd 0 en fast cp ring mon vref vrefh vwhi vwlo bias
vcp cp cpd 0
vr ring 0 0.83
hsense nsense 0 vr 1
vm mon md 0
xlc cpd cpd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xlm md md 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
.options method=trap
.control
op
let i_ring = i(vr)
ac dec 20 10 1meg
let hf = db((v(x1.gfilt) - v(vdd)) / (v(x1.vbp) - v(vdd)))
meas ac fc when hf=-3.0103
let filter_corner_khz = fc/1e3
let tau_us = 1e6/(2*pi*filter_corner_khz*1e3)
print filter_corner_khz tau_us
noise v(nsense) vsup dec 10 1k 10meg
setplot noise1
let n10k = onoise_spectrum[10]
let n1m = onoise_spectrum[30]
let f10k = frequency[10]
let f1m = frequency[30]
let rin_ring_10k_db = 20*log10(n10k/op1.i_ring)
let rin_ring_1m_db = 20*log10(n1m/op1.i_ring)
print rin_ring_10k_db rin_ring_1m_db
.endc
