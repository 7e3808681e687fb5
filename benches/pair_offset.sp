ctat_pair built-in offset in unity feedback with V1 fixed

.option method=gear

Vdd vdd 0 pwl(0 0 10u {vdd})
Xdut vdd 0 v1 vfb vctat tail pcas ncas ctat_pair

* follower loop closed through a zero-volt source
Vloop vfb vctat 0

* compensation, as on VCTAT in ctat_gen
Cload vctat 0 2.3p

* v1 from an md replica at 20 nA, the sixteen fingers of ref_mos
Iv1 vdd v1 20n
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

* tail, 5 nA test current
Itail tail 0 5n

* ncas diode as in the bias block, fed with 3.4 nA
Incas vdd ncas 3.4n
XMnd1 ncas ncas nd1 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd2 nd1 ncas nd2 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd3 nd2 ncas nd3 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd4 nd3 ncas nd4 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd5 nd4 ncas nd5 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd6 nd5 ncas nd6 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd7 nd6 ncas nd7 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd8 nd7 ncas nd8 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd9 nd8 ncas nd9 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd10 nd9 ncas nd10 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd11 nd10 ncas nd11 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd12 nd11 ncas nd12 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd13 nd12 ncas nd13 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd14 nd13 ncas nd14 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd15 nd14 ncas nd15 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd16 nd15 ncas nd16 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd17 nd16 ncas nd17 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd18 nd17 ncas nd18 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd19 nd18 ncas nd19 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd20 nd19 ncas 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* pcas diode as in the bias block, fed with 3 nA
Ipcas pcas 0 3n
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

.control
set num_threads=1
save v(v1) v(vctat) v(tail)
tran 2u 8m 0 10u

* settled window, and an earlier one to show it has settled
* measure names differ from node names, since a measure vector shadows its node in later lines
meas tran input avg v(v1) from=7m to=8m
meas tran output avg v(vctat) from=7m to=8m
meas tran before avg v(vctat) from=5m to=6m
meas tran source avg v(tail) from=7m to=8m

let v1_mv = input*1e3
let tail_mv = source*1e3
let vgg_mv = (output - input)*1e3
let drift_mv = abs(output - before)*1e3
print v1_mv tail_mv vgg_mv drift_mv
.endc
.end
