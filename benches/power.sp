kaobi supply power, settled after power-up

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
* the receiver supply is kept apart, so the sinks' current is not counted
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
save i(vdd) v(vdd)
tran 1u 6m 0 5u
let supply_power = -i(vdd)*v(vdd)
meas tran power avg supply_power from=5m to=6m
meas tran supply_current avg i(vdd) from=5m to=6m
let power_nw = power*1e9
let supply_na = abs(supply_current)*1e9
print power_nw supply_na
.endc
.end
