* lf: placeholder until the block is designed (ports as the architecture sets them)
.subckt lf VDD VSS VCTRL VREF PRE
.ends lf
