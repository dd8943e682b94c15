* cp: placeholder until the block is designed (ports as the architecture sets them)
.subckt cp VDD VSS UP UPB DN DNB IB VCTRL
.ends cp
