.subckt pair VDD VSS IN OUT

* two fingers in parallel
XMa1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stack of two segments, joint with wire capacitance only
XMs_1 IN IN js VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMs_2 js IN VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cw_js js VSS 1f

* two segments around a probe, so two devices
XMp_1 OUT OUT jp VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe jp jq 0
XMp_2 jq OUT VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt kaobi VDD VSS ISRC ISNK1 ISNK2
Xp VDD VSS nin ISRC pair
XMb nin VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5
+ L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCc nin VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Cw_nin nin VSS 10f
.ends
