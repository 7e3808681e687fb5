.subckt top VDD VSS
Xblk VDD VSS PB NB blk
Cw_pb PB VSS 10f
.ends
