KAOBI model block run: Oguey bias current against temperature and supply

* Placeholders between at-signs are filled in by model/bench.py.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 1.8
Xbias vdd 0 pb nb pcas ncas g nb oguey_bias

* a PB copy as ctat_bias's Mb1 makes it, two bias units of three 24/16 segments under
* two PCAS cascodes, into a source at Md's gate voltage
XMca_1 sc pb mca_1 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMca_2 mca_1 pb mca_2 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMca_3 mca_2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcb_1 sc pb mcb_1 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcb_2 mcb_1 pb mcb_2 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcb_3 mcb_2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcca d pcas sc vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMccb d pcas sc vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmd d 0 0.45

* one picoamp out of PB leaves the loop no operating point at zero current,
* so the operating point needs no transient; 0.01% of Ibias
Ikick pb 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* the working range at every temperature
foreach t @TEMPS@
  set temp = $t
  dc vdd 1.5 1.95 0.15
  let temp_c = 0*v(vdd) + $t
  let ibias = i(vmd)
  let idd = -i(vdd) - i(vmd)
  wrdata @OUT@/oguey.dat temp_c ibias idd
end
* the turn-on at three temperatures
foreach t @TURN_ON_TEMPS@
  set temp = $t
  dc vdd 0.6 1.45 0.05
  let temp_c = 0*v(vdd) + $t
  let ibias = i(vmd)
  let idd = -i(vdd) - i(vmd)
  wrdata @OUT@/oguey_turn_on.dat temp_c ibias idd
end
.endc
.end
