.subckt ctat_pair VDD VSS V1 VFB VCTAT TAIL PCAS NCAS

* input pair, k17/k18 = 2 and k14/k13 = 2 give VGG = eta UT ln 4
* w/l of 30 puts TAIL 4.2 UT above VSS at ff 70 C and 4.5 UT at tt, out of the tail's triode
XM17a d17 V1 TAIL VSS sky130_fd_pr__nfet_01v8 W=120 L=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM17b d17 V1 TAIL VSS sky130_fd_pr__nfet_01v8 W=120 L=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM18 d18 VFB TAIL VSS sky130_fd_pr__nfet_01v8 W=120 L=4 ad=34.8 as=34.8 pd=240.58 ps=240.58

* input cascodes, equal density so d17 and d18 sit together
XM17c mir NCAS d17 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18ca VCTAT NCAS d18 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18cb VCTAT NCAS d18 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet load, same unit as the bias copies
XM13_1 s13 mir m13_1 VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM13_2 m13_1 mir VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM14a_1 s14 mir m14a_1 VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM14a_2 m14a_1 mir VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM14b_1 s14 mir m14b_1 VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM14b_2 m14b_1 mir VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* load cascodes, wide swing so mir is a single gate drop
XM13c mir PCAS s13 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14ca VCTAT PCAS s14 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14cb VCTAT PCAS s14 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
