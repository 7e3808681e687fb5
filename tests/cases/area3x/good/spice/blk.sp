.subckt blk VDD VSS PB NB

* mirror on PB, two segments
XMp1_1 p1 PB mp1_1 VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp1_2 mp1_1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp1c NB NB p1 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* triode stack on g, listed from its source end
XMt1 tr1 g VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt2 tr2 g tr1 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt3 s g tr2 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMd PB PB s VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate diode
XMg1 g g gd1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg2 gd1 g VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMf g PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* unrelated
XMn NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vprobe p1 p1x 0
Cw_tr1 tr1 VSS 1f
Cw_tr2 tr2 VSS 1f
Cw_gd1 gd1 VSS 1f
.ends
