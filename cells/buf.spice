* buf: placeholder until the block is designed (ports as the architecture sets them)
.subckt buf VDD VSS IN EN OUT
.ends buf
