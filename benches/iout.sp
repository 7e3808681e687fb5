kaobi output currents after power-up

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

* thermal voltage at the run's temperature, to read the pair tail in UT
Bvt vt 0 v=8.617333e-5*(temper+273.15)
Rvt vt 0 1meg

.control
set num_threads=1
save i(vsrc) i(vsnk1) i(vsnk2) v(xdut.vx) v(xdut.tail) v(vt)
tran 1u 6m 0 5u

* settled window
meas tran src avg i(vsrc) from=5.5m to=6m
meas tran snk1 avg i(vsnk1) from=5.5m to=6m
meas tran snk2 avg i(vsnk2) from=5.5m to=6m
meas tran vx avg v(xdut.vx) from=5.5m to=6m
meas tran tail avg v(xdut.tail) from=5.5m to=6m
meas tran ut avg v(vt) from=5.5m to=6m

let iout_na = src*1e9
let isnk1_na = snk1*1e9
let isnk2_na = snk2*1e9
let vx_mv = vx*1e3
let tail_mv = tail*1e3
let tail_ut = tail/ut

* worst output against 10 nA
let err_pct = abs(iout_na - 10)*10
let err_snk1 = abs(isnk1_na - 10)*10
let err_snk2 = abs(isnk2_na - 10)*10
if err_snk1 > err_pct
  let err_pct = err_snk1
end
if err_snk2 > err_pct
  let err_pct = err_snk2
end

* signed, so that its sigma over samples is not folded
let sink_diff_pct = 200*(isnk1_na - isnk2_na)/(isnk1_na + isnk2_na)

print iout_na isnk1_na isnk2_na vx_mv tail_mv tail_ut err_pct sink_diff_pct
.endc
.end
