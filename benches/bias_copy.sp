ctat_bias copy of the bias current into md

Vdd vdd 0 {vdd}
Xdut vdd 0 pb nb pcas v1 vctat tail ctat_bias

* PB from a diode of the Oguey's Mp2 unit under its cascode, at 10 nA
XMp2_1 p2 pb mp2_1 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2_2 mp2_1 pb mp2_2 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2_3 mp2_2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2c pb pcas p2 vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibias pb 0 10n

* PCAS from a replica of the Oguey's pcas diode at its 3 nA feed
XMpd1 pcas pcas pd1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd2 pd1 pcas pd2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd3 pd2 pcas pd3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd4 pd3 pcas pd4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd5 pd4 pcas pd5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd6 pd5 pcas pd6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd7 pd6 pcas pd7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd8 pd7 pcas pd8 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd9 pd8 pcas pd9 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd10 pd9 pcas vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Ipcas pcas 0 3n

* md's gate voltage on V1, the tail on a half unit as the pair loads it
Vmd v1 0 0.33
Vnb nb 0 0.43
Vtail tail 0 0.11
Vctat vctat 0 0.38

.control
set num_threads=1
op
let copy_ratio = i(vmd)/10n
print copy_ratio
.endc
.end
