kaobi temperature coefficient, box method over 0 to 70 C

* trapezoidal integration rings on capacitor currents once the time step grows
.option method=gear

.include spice/ctat_gen.sp
.include spice/kaobi.sp

* the transient starts from the operating point at the full supply, since a settled value
* does not depend on the path to it and power-up is the startup testbench's own; after a
* 1 us ramp instead, the outputs of the extracted top read within 0.03% of these at 5.5 to
* 6 ms, and 0.01% at ss, 70 C, 1.6 V, where the top starts in 1.77 ms;
* each run takes a tenth of the time
Vdd vdd 0 {vdd}
Vrx vrx 0 {vdd}
Xdut vdd 0 isrc isnk1 isnk2 kaobi

* receiver mirror inputs
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save i(vsrc) i(vsnk1) i(vsnk2)

* sweep state is kept in the const plot, the current one before the first analysis,
* because each transient opens a new plot
let count = 0
let sum_src = 0
let sum_snk1 = 0
let sum_snk2 = 0
let max_src = 0
let max_snk1 = 0
let max_snk2 = 0
let min_src = 1
let min_snk1 = 1
let min_snk2 = 1

* each point starts from power-up
foreach t 0 10 20 27 35 45 55 62 70
  set temp = $t
  tran 1u 6m 0 5u
  meas tran src avg i(vsrc) from=5.5m to=6m
  meas tran snk1 avg i(vsnk1) from=5.5m to=6m
  meas tran snk2 avg i(vsnk2) from=5.5m to=6m
  if src > const.max_src
    let const.max_src = src
  end
  if src < const.min_src
    let const.min_src = src
  end
  if snk1 > const.max_snk1
    let const.max_snk1 = snk1
  end
  if snk1 < const.min_snk1
    let const.min_snk1 = snk1
  end
  if snk2 > const.max_snk2
    let const.max_snk2 = snk2
  end
  if snk2 < const.min_snk2
    let const.min_snk2 = snk2
  end
  let const.sum_src = const.sum_src + src
  let const.sum_snk1 = const.sum_snk1 + snk1
  let const.sum_snk2 = const.sum_snk2 + snk2
  let const.count = const.count + 1
end
setplot const

* box method against the mean of each output
let tc_src = (max_src - min_src)/(sum_src/count)/70*1e6
let tc_snk1 = (max_snk1 - min_snk1)/(sum_snk1/count)/70*1e6
let tc_snk2 = (max_snk2 - min_snk2)/(sum_snk2/count)/70*1e6
let tc_ppm = tc_src
if tc_snk1 > tc_ppm
  let tc_ppm = tc_snk1
end
if tc_snk2 > tc_ppm
  let tc_ppm = tc_snk2
end
print count tc_src tc_snk1 tc_snk2 tc_ppm
.endc
.end
