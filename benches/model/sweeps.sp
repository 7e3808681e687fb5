KAOBI model sweeps: temperature, supply and a supply-by-temperature map

* Placeholders between at-signs are filled in by tools/model_sweeps.py.
.control
pre_osdi @OSDI@
.endc

.include @HEADER@
.include @CARD@

* the receiver's diodes sit on a supply of their own that follows VDD,
* so that the supply current is the model's alone, as in the model testbench
Vdd vdd 0 @VDD@
Erx vrx 0 vdd 0 1
Ndut vdd 0 isrc isnk1 isnk2 @MODEL@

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

* temperature at the corner's supply
dc temp -40 125 1
let isrc = i(vsrc)
let isnk1 = i(vsnk1)
let isnk2 = i(vsnk2)
wrdata @OUT@/sweep_temp.dat isrc isnk1 isnk2
destroy all

* supply at the corner's temperature
set temp = @TEMP@
dc vdd 0 1.95 0.01
let isrc = i(vsrc)
let isnk1 = i(vsnk1)
let isnk2 = i(vsnk2)
wrdata @OUT@/sweep_supply.dat isrc isnk1 isnk2
destroy all

* map, one supply sweep a temperature, appended to one table
set appendwrite
foreach t @MAP_TEMPS@
  set temp = $t
  dc vdd 1.6 1.95 0.025
  let temp_c = 0*v(vdd) + $t
  let isrc = i(vsrc)
  let isnk1 = i(vsnk1)
  let isnk2 = i(vsnk2)
  wrdata @OUT@/sweep_map.dat temp_c isrc isnk1 isnk2
  destroy all
end
.endc
.end
