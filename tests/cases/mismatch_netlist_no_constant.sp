.subckt kaobi VDD VSS ISRC ISNK1 ISNK2
XMx ISRC VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
.ends
