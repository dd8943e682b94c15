* bias: placeholder until the block is designed (ports as the architecture sets them)
.subckt bias VDD VSS EN FAST IB_CP IB_RING IB_MON VREF
.ends bias
