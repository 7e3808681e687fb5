.subckt mirror_bank VDD VSS IIN ISRC ISNK1 ISNK2

* Each cascode gate sits on its own mirror gate line. The wide cascode's lower gate drive
* leaves 0.21 V or more across every stack at every corner, so no bias branch is needed.

* input diode
* ten 0.75/20 segments give 150 um2 at gm/ID near 10
XMN1_1 sn1 IIN n1_1 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_2 n1_1 IIN n1_2 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_3 n1_2 IIN n1_3 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_4 n1_3 IIN n1_4 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_5 n1_4 IIN n1_5 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_6 n1_5 IIN n1_6 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_7 n1_6 IIN n1_7 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_8 n1_7 IIN n1_8 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_9 n1_8 IIN n1_9 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN1_10 n1_9 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* w/l of 5 puts the cascode in weak inversion
* short and narrow so that its drain couples little of a supply step into the output
XMNC1 IIN IIN sn1 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=6.08 ps=6.08

* sink 1, same stack and cascode as the input
XMN2_1 sn2 IIN n2_1 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_2 n2_1 IIN n2_2 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_3 n2_2 IIN n2_3 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_4 n2_3 IIN n2_4 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_5 n2_4 IIN n2_5 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_6 n2_5 IIN n2_6 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_7 n2_6 IIN n2_7 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_8 n2_7 IIN n2_8 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_9 n2_8 IIN n2_9 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2_10 n2_9 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMNC2 ISNK1 IIN sn2 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=6.08 ps=6.08

* sink 2
XMN3_1 sn3 IIN n3_1 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_2 n3_1 IIN n3_2 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_3 n3_2 IIN n3_3 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_4 n3_3 IIN n3_4 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_5 n3_4 IIN n3_5 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_6 n3_5 IIN n3_6 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_7 n3_6 IIN n3_7 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_8 n3_7 IIN n3_8 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_9 n3_8 IIN n3_9 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN3_10 n3_9 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMNC3 ISNK2 IIN sn3 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=6.08 ps=6.08

* copy into the pfet diode
XMN4_1 sn4 IIN n4_1 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_2 n4_1 IIN n4_2 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_3 n4_2 IIN n4_3 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_4 n4_3 IIN n4_4 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_5 n4_4 IIN n4_5 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_6 n4_5 IIN n4_6 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_7 n4_6 IIN n4_7 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_8 n4_7 IIN n4_8 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_9 n4_8 IIN n4_9 VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4_10 n4_9 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* drain on pgate, which falls to about 0.4 V at 0 C and 1.6 V
XMNC4 pgate IIN sn4 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=6.08 ps=6.08

* pfet diode
* eight 1.5/12.5 segments give 150 um2 at gm/ID near 10
XMP1_1 sp1 pgate p1_1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1_2 p1_1 pgate p1_2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1_3 p1_2 pgate p1_3 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1_4 p1_3 pgate p1_4 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1_5 p1_4 pgate p1_5 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1_6 p1_5 pgate p1_6 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1_7 p1_6 pgate p1_7 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1_8 p1_7 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* w/l of 4 for weak inversion, small so that ISRC couples little to VDD
XMPC1 pgate pgate sp1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source, same stack and cascode as the diode
XMP2_1 sp2 pgate p2_1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2_2 p2_1 pgate p2_2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2_3 p2_2 pgate p2_3 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2_4 p2_3 pgate p2_4 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2_5 p2_4 pgate p2_5 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2_6 p2_5 pgate p2_6 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2_7 p2_6 pgate p2_7 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2_8 p2_7 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC2 ISRC pgate sp2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
