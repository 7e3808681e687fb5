kaobi start-up from a supply ramp, and recovery after supply dips

* trapezoidal integration rings on capacitor currents once the time step grows
.option method=gear

.include benches/kaobi_probed.sp

* supply ramp, then dip_count dips to dip_level once the circuit has settled
* with dip_level at the supply, as here, the run is a plain ramp
.param ramp=10u
.param dip_level={vdd}
.param dip_at={ramp + 3m}
.param dip_fall=1u
.param dip_hold=20u
.param dip_rise=1u
.param dip_count=1
.param dip_period={dip_fall + dip_hold + dip_rise + 100u}
.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam dip_level={dip_level}
.csparam dip_at={dip_at}
.csparam dip_fall={dip_fall}
.csparam dip_hold={dip_hold}
.csparam dip_rise={dip_rise}
.csparam dip_count={dip_count}
.csparam dip_period={dip_period}

Vramp vramp 0 pwl(0 0 {ramp} {vdd})
Vdip vdd vramp pulse(0 {dip_level - vdd} {dip_at} {dip_fall} {dip_rise} {dip_hold} {dip_period} {dip_count})
Erx vrx 0 vdd 0 1
Xdut vdd 0 isrc isnk1 isnk2 kaobi_probed

* receiver mirror inputs
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1

* every time is counted from the supply's last return to its full value
let t_back = ramp
if dip_level < vdd - 1m
  let t_back = dip_at + (dip_count - 1)*dip_period + dip_fall + dip_hold + dip_rise
end
let t_stop = t_back + 6m
let t_final = t_stop - 0.5m

* a slow ramp needs no finer time step than a thousandth of its length
let t_max = t_stop/3000
if t_max < 2u
  let t_max = 2u
end

save i(vsrc) i(vsnk1) i(vsnk2) i(v.xdut.vinj) i(v.xdut.vpush) v(vdd)
* the first step follows the ramp, a thousandth of it within 10 ns and 1 us, since the
* extracted circuit stalls in picosecond steps where every device is off when a fast
* ramp starts with a long step or a slow one with a short step
let t_step = ramp/1000
if t_step < 10n
  let t_step = 10n
end
if t_step > 1u
  let t_step = 1u
end
* a ramp of 20 ms or more runs with gmin at 1e-14 S, since at the default 1e-12 S the bare
* joints of the start-up's off stacks chatter near 70 mV and the run stalls for over
* half an hour at tt; that gmin lifts the outputs by about 0.5%, far inside the level check
* and an absolute voltage tolerance of 100 uV, since at 1 uV those joints chatter by 0.1 mV
* while the supply is below 50 mV and the run stalls for over an hour at sf 70 C 1.6 and
* 1.8 V, and at 10 uV the 50 ms ramp takes 45 minutes at ff 70 C 1.95 V and 53 at ff 70 C
* 1.6 V; at 100 uV each of those ends within 2 minutes with the same t90, peak and final
* outputs to 0.002% of 10 nA; beside the relative tolerance of 1 mV per volt it matters only
* at nodes below 100 mV
if ramp > 20m
  option gmin=1e-14
  option vntol=1e-4
end
tran $&t_step $&t_stop 0 $&t_max

* final values over the last 0.5 ms
meas tran src avg i(vsrc) from=$&t_final to=$&t_stop
meas tran snk1 avg i(vsnk1) from=$&t_final to=$&t_stop
meas tran snk2 avg i(vsnk2) from=$&t_final to=$&t_stop

* the start-up pulls through vinj and pushes through vpush
let injection = abs(i(v.xdut.vinj)) + abs(i(v.xdut.vpush))
meas tran injector avg injection from=$&t_final to=$&t_stop

* last time each output is more than 10% off its final value
let t_src = vecmax((abs(i(vsrc) - src) gt 0.1*src)*time)
let t_snk1 = vecmax((abs(i(vsnk1) - snk1) gt 0.1*snk1)*time)
let t_snk2 = vecmax((abs(i(vsnk2) - snk2) gt 0.1*snk2)*time)

* an injector still above 100 pA holds t90 at the end of the run
let t_release = vecmax((injection gt 100p)*time)

let t_last = t_src
if t_snk1 > t_last
  let t_last = t_snk1
end
if t_snk2 > t_last
  let t_last = t_snk2
end
if t_release > t_last
  let t_last = t_release
end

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

* a dead or wrong reference is settled too, so every ramp and brown-out point
* also holds the level: more than 12.5% off 10 nA holds t90 at the end of the run
if err_pct > 12.5
  let t_last = t_stop
end

* zero when already settled at the return
let t90_ms = (t_last - t_back)*1e3
if t90_ms < 0
  let t90_ms = 0
end
let release_ms = (t_release - t_back)*1e3
if release_ms < 0
  let release_ms = 0
end
let injector_pa = injector*1e12

* highest excursion of any output against its final value
let peak_ratio = vecmax(i(vsrc))/src
if vecmax(i(vsnk1))/snk1 > peak_ratio
  let peak_ratio = vecmax(i(vsnk1))/snk1
end
if vecmax(i(vsnk2))/snk2 > peak_ratio
  let peak_ratio = vecmax(i(vsnk2))/snk2
end

print t90_ms release_ms injector_pa peak_ratio err_pct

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
wrdata startup.dat vdd_v isrc_a isnk1_a isnk2_a
.endc
.end
