kaobi start-up from a 10 us supply ramp

* trapezoidal integration rings on capacitor currents once the time step grows
.option method=gear

.include spice/ctat_gen.sp
.include spice/kaobi.sp

Vdd vdd 0 pwl(0 0 10u {vdd})
Vrx vrx 0 pwl(0 0 10u {vdd})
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
save i(vsrc) i(vsnk1) i(vsnk2) i(v.xdut.xstart.vinj) v(vdd)
tran 1u 6m 0 2u

* final values over the last 0.5 ms of 6 ms
meas tran src avg i(vsrc) from=5.5m to=6m
meas tran snk1 avg i(vsnk1) from=5.5m to=6m
meas tran snk2 avg i(vsnk2) from=5.5m to=6m
meas tran injector avg i(v.xdut.xstart.vinj) from=5.5m to=6m

* last time each output is more than 10% off its final value
let t_src = vecmax((abs(i(vsrc) - src) gt 0.1*src)*time)
let t_snk1 = vecmax((abs(i(vsnk1) - snk1) gt 0.1*snk1)*time)
let t_snk2 = vecmax((abs(i(vsnk2) - snk2) gt 0.1*snk2)*time)

* an injector still above 100 pA holds t90 at the end of the run
let t_release = vecmax((abs(i(v.xdut.xstart.vinj)) gt 100p)*time)

let t90 = t_src
if t_snk1 > t90
  let t90 = t_snk1
end
if t_snk2 > t90
  let t90 = t_snk2
end
if t_release > t90
  let t90 = t_release
end
let t90_ms = t90*1e3
let release_ms = t_release*1e3
let injector_pa = abs(injector)*1e12

* end of the run against 10 nA, not against its own final value
let err_pct = abs(src*1e9 - 10)*10
let err_snk1 = abs(snk1*1e9 - 10)*10
let err_snk2 = abs(snk2*1e9 - 10)*10
if err_snk1 > err_pct
  let err_pct = err_snk1
end
if err_snk2 > err_pct
  let err_pct = err_snk2
end
print t90_ms release_ms injector_pa err_pct

* waveforms for the datasheet plots, at the transient's own time points,
* into the run's own folder
let vdd_v = v(vdd)
let isrc_a = i(vsrc)
let isnk1_a = i(vsnk1)
let isnk2_a = i(vsnk2)
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata startup.dat vdd_v isrc_a isnk1_a isnk2_a
.endc
.end
