* monitor: placeholder until the block is designed (ports as the architecture sets them)
.subckt monitor VDD VSS REF IB BYP IREP ICOMP
.ends monitor
