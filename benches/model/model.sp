KAOBI model bench: the Verilog-A model over the comparison grid and 0 to 70 C

* Placeholders between at-signs are filled in by model/bench.py.
.control
pre_osdi @OSDI@
.endc

.include @HEADER@
.include @CARD@

* the receiver's diodes sit on a supply of their own that follows VDD,
* so that the supply current is the model's alone, as in the transistor benches
Vdd vdd 0 1.8
Erx vrx 0 vdd 0 1
Ndut vdd 0 isrc isnk1 isnk2 kaobi_fit

* receiver mirror inputs
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t @TEMPS@
  set temp = $t
  dc vdd 1.6 1.95 0.05
  let temp_c = 0*v(vdd) + $t
  let isrc = i(vsrc)
  let isnk1 = i(vsnk1)
  let isnk2 = i(vsnk2)
  let idd = -i(vdd)
  wrdata @OUT@/model_grid.dat temp_c isrc isnk1 isnk2 idd
end
alter vdd dc = @VDD@
dc temp 0 70 1
let isrc = i(vsrc)
let isnk1 = i(vsnk1)
let isnk2 = i(vsnk2)
wrdata @OUT@/model_tempco.dat isrc isnk1 isnk2
.endc
.end
