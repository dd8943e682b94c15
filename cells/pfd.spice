* pfd: placeholder until the block is designed (ports as the architecture sets them)
.subckt pfd VDD VSS EN REF FB UP UPB DN DNB EARLY LOCKWIN
.ends pfd
