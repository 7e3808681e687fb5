* Stand-in loads for the start-up alone: a bias unit diode on PB, the PTAT mirror diode
* on PC, a cascode-sized diode on PCAS and TAIL each, and the triode gate diode on TG,
* as the blocks above present them; included by the start-up's own testbenches

* bias unit diode on PB, three 24/16 segments
XLb1 pb pb lb1 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLb2 lb1 pb lb2 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLb3 lb2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ptat mirror diode on PC, two 20/20 segments
XLc1 pc pc lc1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLc2 lc1 pc vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias line and pair tail, a cascode-sized pfet diode each
XLp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLt tail tail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* triode gate diode, 24 segments of 0.6/20
XLg1 tg tg g1 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg2 g1 tg g2 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg3 g2 tg g3 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg4 g3 tg g4 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg5 g4 tg g5 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg6 g5 tg g6 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg7 g6 tg g7 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg8 g7 tg g8 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg9 g8 tg g9 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg10 g9 tg g10 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg11 g10 tg g11 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg12 g11 tg g12 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg13 g12 tg g13 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg14 g13 tg g14 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg15 g14 tg g15 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg16 g15 tg g16 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg17 g16 tg g17 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg18 g17 tg g18 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg19 g18 tg g19 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg20 g19 tg g20 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg21 g20 tg g21 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg22 g21 tg g22 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg23 g22 tg g23 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLg24 g23 tg 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
