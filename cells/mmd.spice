* mmd: placeholder until the block is designed (ports as the architecture sets them)
.subckt mmd VDD VSS CKIN P0 P1 P2 P3 DIVOUT
.ends mmd
