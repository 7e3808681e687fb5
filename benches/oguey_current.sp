Oguey bias current into the ctat_bias copy after power-up

.option method=gear

Vdd vdd 0 pwl(0 0 10u {vdd})

* G2 joined to NB as the level above does, the cascode lines and G left to the block
Xdut vdd 0 pb nb pcas ncas g nb oguey_bias

* the loop has a state at zero current: a 50 nA pull on PB for its first 1 ms stands in for the start-up,
* and one picoamp out of PB, 0.01% of Ibias, stays on
Ipull pb 0 pwl(0 0 10u 0 11u 50n 1m 50n 1.001m 0)
Ikick pb 0 1p

* the copy that ctat_bias makes: two PB units of three 24/16 segments under PCAS cascodes
XMb1a_1 sb pb mb1a_1 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1a_2 mb1a_1 pb mb1a_2 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1a_3 mb1a_2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1b_1 sb pb mb1b_1 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1b_2 mb1b_1 pb mb1b_2 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1b_3 mb1b_2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb1ca md pcas sb vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1cb md pcas sb vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmd md v1 0

* md, the sixteen 3.5/2.1 diode fingers of ref_mos
XMd1 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd2 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd3 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd4 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd5 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd6 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd7 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd8 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd9 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd10 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd11 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd12 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd13 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd14 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd15 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd16 v1 v1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58

.control
set num_threads=1
save i(vmd) v(v1) v(pcas) v(ncas) v(pb) v(g)
tran 1u 8m 0 5u

* settled window
meas tran md avg i(vmd) from=7.5m to=8m
meas tran vmd avg v(v1) from=7.5m to=8m
meas tran vpcas avg v(pcas) from=7.5m to=8m
meas tran vncas avg v(ncas) from=7.5m to=8m

let imd_na = md*1e9
let ibias_na = imd_na/2
let v1_mv = vmd*1e3
let pcas_mv = vpcas*1e3
let ncas_mv = vncas*1e3
print imd_na ibias_na v1_mv pcas_mv ncas_mv
.endc
.end
