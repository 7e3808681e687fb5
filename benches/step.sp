kaobi supply steps of 0.35 V in 1 us, up and down

* trapezoidal integration rings on capacitor currents once the time step grows
.option method=gear

.include spice/ctat_gen.sp
.include spice/kaobi.sp

* the receiver shares the stepped rail
* powered up by a 1 us ramp, since the extracted circuit crosses a slower ramp's dead
* region at nanosecond steps; the settled values do not depend on it
Vdd vdd 0 pwl(0 0 1u {vdd} 4m {vdd} 4.001m {vdd+0.35} 8m {vdd+0.35} 8.001m {vdd} 12m {vdd})
Vrx vrx 0 pwl(0 0 1u {vdd} 4m {vdd} 4.001m {vdd+0.35} 8m {vdd+0.35} 8.001m {vdd} 12m {vdd})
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
save i(vsrc) i(vsnk1) i(vsnk2) v(vdd)

* the step runs over the specified range, 1.6 to 1.95 V, at the corner's process and temperature
alterparam vdd = 1.6
reset
tran 1u 12m 0 2u

* a measure that fails keeps the value set here, and the check below catches it
let src_up = 0
let snk1_up = 0
let snk2_up = 0
let src_down = 0
let snk1_down = 0
let snk2_down = 0
let src_up_max = 0
let snk1_up_max = 0
let snk2_up_max = 0
let src_up_min = 0
let snk1_up_min = 0
let snk2_up_min = 0
let src_down_max = 0
let snk1_down_max = 0
let snk2_down_max = 0
let src_down_min = 0
let snk1_down_min = 0
let snk2_down_min = 0

* settled values, the last 0.5 ms before the next step and before the end
meas tran src_up avg i(vsrc) from=7.5m to=8m
meas tran snk1_up avg i(vsnk1) from=7.5m to=8m
meas tran snk2_up avg i(vsnk2) from=7.5m to=8m
meas tran src_down avg i(vsrc) from=11.5m to=12m
meas tran snk1_down avg i(vsnk1) from=11.5m to=12m
meas tran snk2_down avg i(vsnk2) from=11.5m to=12m

* extremes while each step settles
meas tran src_up_max max i(vsrc) from=4m to=8m
meas tran snk1_up_max max i(vsnk1) from=4m to=8m
meas tran snk2_up_max max i(vsnk2) from=4m to=8m
meas tran src_up_min min i(vsrc) from=4m to=8m
meas tran snk1_up_min min i(vsnk1) from=4m to=8m
meas tran snk2_up_min min i(vsnk2) from=4m to=8m
meas tran src_down_max max i(vsrc) from=8m to=12m
meas tran snk1_down_max max i(vsnk1) from=8m to=12m
meas tran snk2_down_max max i(vsnk2) from=8m to=12m
meas tran src_down_min min i(vsrc) from=8m to=12m
meas tran snk1_down_min min i(vsnk1) from=8m to=12m
meas tran snk2_down_min min i(vsnk2) from=8m to=12m

* every measure must have run, and every output must carry current
let measured = 1
if src_up_min le 0 or snk1_up_min le 0 or snk2_up_min le 0
  let measured = 0
end
if src_down_min le 0 or snk1_down_min le 0 or snk2_down_min le 0
  let measured = 0
end
if src_up le 0 or snk1_up le 0 or snk2_up le 0 or src_down le 0 or snk1_down le 0 or snk2_down le 0
  let measured = 0
end

* worst excursion against the value settled after the step
let up_pct = 100*(src_up_max - src_up)/src_up
let up_pct = max(up_pct, 100*(src_up - src_up_min)/src_up)
let up_pct = max(up_pct, 100*(snk1_up_max - snk1_up)/snk1_up)
let up_pct = max(up_pct, 100*(snk1_up - snk1_up_min)/snk1_up)
let up_pct = max(up_pct, 100*(snk2_up_max - snk2_up)/snk2_up)
let up_pct = max(up_pct, 100*(snk2_up - snk2_up_min)/snk2_up)
let down_pct = 100*(src_down_max - src_down)/src_down
let down_pct = max(down_pct, 100*(src_down - src_down_min)/src_down)
let down_pct = max(down_pct, 100*(snk1_down_max - snk1_down)/snk1_down)
let down_pct = max(down_pct, 100*(snk1_down - snk1_down_min)/snk1_down)
let down_pct = max(down_pct, 100*(snk2_down_max - snk2_down)/snk2_down)
let down_pct = max(down_pct, 100*(snk2_down - snk2_down_min)/snk2_down)

* last time any output is more than 1% off, from the start of each step
let in_up = (time ge 4m) and (time le 8m)
let in_down = time ge 8m
let off_up = (abs(i(vsrc) - src_up) gt 0.01*src_up) or (abs(i(vsnk1) - snk1_up) gt 0.01*snk1_up) or (abs(i(vsnk2) - snk2_up) gt 0.01*snk2_up)
let off_down = (abs(i(vsrc) - src_down) gt 0.01*src_down) or (abs(i(vsnk1) - snk1_down) gt 0.01*snk1_down) or (abs(i(vsnk2) - snk2_down) gt 0.01*snk2_down)
let settle_up_ms = max(vecmax(off_up*in_up*time) - 4m, 0)*1e3
let settle_down_ms = max(vecmax(off_down*in_down*time) - 8m, 0)*1e3

* a run that measured nothing fails every row
if measured = 0
  let up_pct = 100
  let down_pct = 100
  let settle_up_ms = 4
  let settle_down_ms = 4
end
print up_pct settle_up_ms down_pct settle_down_ms

* waveforms for the datasheet plots, at the transient's own time points,
* into the run's own folder
let vdd_v = v(vdd)
let isrc_a = i(vsrc)
let isnk1_a = i(vsnk1)
let isnk2_a = i(vsnk2)
set wr_singlescale
set wr_vecnames
* twelve digits keep the short steps at a supply edge apart in time
set numdgt=12
wrdata step.dat vdd_v isrc_a isnk1_a isnk2_a
.endc
.end
