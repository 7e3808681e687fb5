.subckt oguey_bias VDD VSS PB NB PCAS NCAS G G2

* pfet mirror, three 24/16 segments a side, sized for mismatch
* every pfet copy on PB uses this unit
* a larger unit slows the bias loop past the slow-sag row at ff 70 C
XMp1_1 p1 PB mp1_1 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp1_2 mp1_1 PB mp1_2 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp1_3 mp1_2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp1c NB PCAS p1 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_1 p2 PB mp2_1 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2_2 mp2_1 PB mp2_2 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2_3 mp2_2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2c PB PCAS p2 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* m1 diode, 8/16 for mismatch
* larger m1 and m2 slow NB past 2.8 ms of start-up at ss 70 C 1.6 V and add junction
* leakage that lifts the output above 60 C
XM1cas NB NCAS n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 n1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* m2, eight units of m1, VS is 65 mV at 27 C
* its gates come out on G2, which the level above joins to NB; the stability testbench opens
* the loop there
XM2cas PB NCAS n2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2a n2 G2 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2b n2 G2 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2c n2 G2 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2d n2 G2 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2e n2 G2 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2f n2 G2 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2g n2 G2 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2h n2 G2 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* triode stack, 16 segments of W 0.9 set Ibias
* 1.5 times the gate diode width cancels the active-width corner to first order,
* since Ibias goes about as W_triode^2.9 / W_gate^1.9 at this inversion level
XMt1 s g tr1 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt2 tr1 g tr2 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt3 tr2 g tr3 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt4 tr3 g tr4 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt5 tr4 g tr5 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt6 tr5 g tr6 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt7 tr6 g tr7 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt8 tr7 g tr8 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt9 tr8 g tr9 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt10 tr9 g tr10 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt11 tr10 g tr11 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt12 tr11 g tr12 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt13 tr12 g tr13 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt14 tr13 g tr14 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt15 tr14 g tr15 VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMt16 tr15 g VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=20 ad=0.261 as=0.261 pd=2.38 ps=2.38

* gate drive, one unit gives about Ibias
* the gate line holds 580 um2 of long gates, so the drive sets how fast the loop settles
XMf1_1 f1 PB mf1_1 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMf1_2 mf1_1 PB mf1_2 VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMf1_3 mf1_2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMfc g PCAS f1 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate diode, 24 segments of W 0.6 in moderate inversion
* the start-up precharges g through the port G while it injects
* the count sets Ibias and its slope, the tempco is least near 24
* same 0.55 to 1 um width bin as the triode, so both share one ute
XMg1 g g gd1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg2 gd1 g gd2 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg3 gd2 g gd3 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg4 gd3 g gd4 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg5 gd4 g gd5 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg6 gd5 g gd6 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg7 gd6 g gd7 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg8 gd7 g gd8 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg9 gd8 g gd9 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg10 gd9 g gd10 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg11 gd10 g gd11 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg12 gd11 g gd12 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg13 gd12 g gd13 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg14 gd13 g gd14 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg15 gd14 g gd15 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg16 gd15 g gd16 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg17 gd16 g gd17 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg18 gd17 g gd18 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg19 gd18 g gd19 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg20 gd19 g gd20 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg21 gd20 g gd21 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg22 gd21 g gd22 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg23 gd22 g gd23 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMg24 gd23 g VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ncas feed, four units in series give about 0.34 of Ibias
XMnf1 nf1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnf2 nf2 PB nf1 VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnf3 nf3 PB nf2 VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnf4 nf4 PB nf3 VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnfc NCAS PCAS nf4 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ncas diode, 20 segments in moderate inversion hold the unit VDS near 0.24 V
* two stacked weak-inversion diodes would spread that VDS from 0.14 to 0.29 V over corners
XMnd1 NCAS NCAS nd1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd2 nd1 NCAS nd2 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd3 nd2 NCAS nd3 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd4 nd3 NCAS nd4 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd5 nd4 NCAS nd5 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd6 nd5 NCAS nd6 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd7 nd6 NCAS nd7 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd8 nd7 NCAS nd8 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd9 nd8 NCAS nd9 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd10 nd9 NCAS nd10 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd11 nd10 NCAS nd11 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd12 nd11 NCAS nd12 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd13 nd12 NCAS nd13 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd14 nd13 NCAS nd14 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd15 nd14 NCAS nd15 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd16 nd15 NCAS nd16 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd17 nd16 NCAS nd17 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd18 nd17 NCAS nd18 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd19 nd18 NCAS nd19 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd20 nd19 NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* pcas feed, four units in series give about 0.3 of Ibias
XMpf1 pf1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpf2 pf2 NB pf1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpf3 pf3 NB pf2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpf4 pf4 NB pf3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpfc PCAS NCAS pf4 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pcas diode, 10 segments in moderate inversion hold the unit VSD near 0.2 V
XMpd1 PCAS PCAS pd1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd2 pd1 PCAS pd2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd3 pd2 PCAS pd3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd4 pd3 PCAS pd4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd5 pd4 PCAS pd5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd6 pd5 PCAS pd6 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd7 pd6 PCAS pd7 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd8 pd7 PCAS pd8 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd9 pd8 PCAS pd9 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd10 pd9 PCAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up coupling, pulls PCAS down while the start-up holds PB low
* lvt in its own n-well tied to PCAS, because a standard pfet with its body on VDD
* leaves the cascodes off at ss, 0 C, 1.6 V and the loop never starts
* once running its gate sits at least 0.14 V above its source
XMsu VSS PB PCAS PCAS sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
