.subckt kaobi VDD VSS ISRC ISNK1 ISNK2
XMx ISRC VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ends
