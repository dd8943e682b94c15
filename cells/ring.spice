* ring: placeholder until the block is designed (ports as the architecture sets them)
.subckt ring VDD VSS VCTRL IB ICOMP IREP B0 B1 B2 B3 B4 B5 CK FBCK
.ends ring
