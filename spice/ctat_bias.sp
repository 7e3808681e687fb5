.subckt ctat_bias VDD VSS PB NB PCAS V1 VCTAT TAIL

* two bias units into md, with their cascodes
XMb1a_1 sb PB mb1a_1 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1a_2 mb1a_1 PB mb1a_2 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1a_3 mb1a_2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1b_1 sb PB mb1b_1 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1b_2 mb1b_1 PB mb1b_2 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1b_3 mb1b_2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1ca V1 PCAS sb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1cb V1 PCAS sb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair tail
* left uncascoded because TAIL sits only about 4 UT above VSS and follows V1, not VDD
* half a bias unit, 5 nA, keeps the pair density low
XMtail TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower compensation, 2.3 pF mim on the dominant node for 60 degrees
XCc VCTAT VSS sky130_fd_pr__cap_mim_m3_1 W=34 L=34
.ends
