* vwin: placeholder until the block is designed (ports as the architecture sets them)
.subckt vwin VDD VSS EN VCTRL VHI VLO
.ends vwin
