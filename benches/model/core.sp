KAOBI model block run: VX and the copy to the bank against Mref's current, temperature and supply

* Placeholders between at-signs are filled in by model/bench.py.
.include @HEADER@
.include @NETLIST@

* the bias block gives the cascode biases; a current sink stands for Mref on
* VX, and a source at the bank's input voltage takes the copy
Vdd vdd 0 1.8
Xbias vdd 0 pb nb pcas ncas g nb oguey_bias
Xcore vdd 0 pcas ncas pc vx iout sense g21 g21 ptat_core

* SENSE into the start-up's sense diode alone, as the start-up has it (Mr);
* the released injectors pass under 0.1 nA, and with them in a DC sweep the
* solver can land on the state before release
XMr sense sense vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vout iout 0 0.7
Ix vx 0 10n
Ikick pb 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t @TEMPS@
  set temp = $t
  dc ix 6n 16n 2n
  let temp_c = 0*v(vx) + $t
  let vdd_v = 0*v(vx) + 1.8
  let vx_v = v(vx)
  let iout = i(vout)
  let idd = -i(vdd)
  wrdata @OUT@/core.dat temp_c vdd_v vx_v iout idd
  dc vdd 1.5 1.95 0.15
  let temp_c = 0*v(vx) + $t
  let ix_a = 0*v(vx) + 10n
  let vx_v = v(vx)
  let iout = i(vout)
  let idd = -i(vdd)
  wrdata @OUT@/core_supply.dat temp_c ix_a vx_v iout idd
end
.endc
.end
