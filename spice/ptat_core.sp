.subckt ptat_core VDD VSS PCAS NCAS PC VX IOUT SENSE G21 G22

* pfet mirror, m21 side
* the bias block's pfet density, so that PCAS fits the PC line too
XP21_1 s21 PC p21_1 VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP21_2 p21_1 PC VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP21c G21 PCAS s21 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet diode, mref side
XP22_1 s22 PC p22_1 VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP22_2 p22_1 PC VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP22c PC PCAS s22 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy for the bank
XP23_1 s23 PC p23_1 VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP23_2 p23_1 PC VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP23c IOUT PCAS s23 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* m21 diode, cascode inside the diode loop
* its gate comes out on G21 and m22's on G22, which the level above joins; the stability
* testbench opens the loop there
* 5.6/11.2 unit in weak inversion at 10 nA, 4/2 cascode for a small gate drop
XM21cas d21 NCAS G21 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM21 d21 G21 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=11.2 ad=1.624 as=1.624 pd=12.38 ps=12.38

* m22, four units of m21, source on VX sets VX = UT ln 4
XM22cas d22 NCAS PC VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22a d22 G22 VX VSS sky130_fd_pr__nfet_01v8 W=5.6 L=11.2 ad=1.624 as=1.624 pd=12.38 ps=12.38
XM22b d22 G22 VX VSS sky130_fd_pr__nfet_01v8 W=5.6 L=11.2 ad=1.624 as=1.624 pd=12.38 ps=12.38
XM22c d22 G22 VX VSS sky130_fd_pr__nfet_01v8 W=5.6 L=11.2 ad=1.624 as=1.624 pd=12.38 ps=12.38
XM22d d22 G22 VX VSS sky130_fd_pr__nfet_01v8 W=5.6 L=11.2 ad=1.624 as=1.624 pd=12.38 ps=12.38

* start-up sense on the mref branch, a quarter of an m22 unit's w/l into the start-up mirror
* it keeps the 4/8 segments, since larger ones move the release threshold and the
* slow-sag recovery at ss 0 C
* its source on VX makes it see the m22 current, not G22 alone
* it always adds its share to mref, so IOUT is 4/4.25 of the mref current
XMsense1 SENSE G22 sn1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense2 sn1 G22 sn2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense3 sn2 G22 sn3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense4 sn3 G22 VX VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
