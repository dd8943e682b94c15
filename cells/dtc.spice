* dtc: placeholder until the block is designed (ports as the architecture sets them)
.subckt dtc VDD VSS IN D0 D1 D2 D3 D4 D5 D6 D7 D8 OUT
.ends dtc
