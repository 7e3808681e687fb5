kaobi loop stability from the settled state

* trapezoidal integration rings on capacitor currents once the time step grows
.option method=gear

.include benches/kaobi_probed.sp

* the dc value serves the operating point, the ramp the transient
* powered up by a 1 us ramp, since the extracted circuit crosses a slower ramp's dead
* region at nanosecond steps; the settled values do not depend on it
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vrx vrx 0 dc {vdd} pwl(0 0 1u {vdd})
Xdut vdd 0 isrc isnk1 isnk2 kaobi_probed

* receiver mirror inputs
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current half of each loop probe, the series source sits in kaobi_probed
Iloop_ctat 0 xdut.vfb dc 0 ac 0
Iloop_core 0 xdut.g22 dc 0 ac 0
Iloop_bias 0 xdut.g2 dc 0 ac 0

* seeds the operating point on the running solution with tt values
* from the iout testbench, checked below against the settled transient
.nodeset v(xdut.pb)=0.853 v(xdut.nb)=0.430 v(xdut.tg)=0.852 v(xdut.pc)=0.859 v(xdut.v1)=0.331 v(xdut.vctat)=0.382 v(xdut.vx)=0.0439 v(xdut.pcas)=0.707 v(xdut.ncas)=0.719

.control
set num_threads=1
set units=degrees
* results are kept in the const plot, the current one before the first analysis
let src_tran = 0
let pb_tran = 0
let vctat_tran = 0
let loops_ok = 1
let ctat_t0 = 0
let ctat_fc_khz = 0
let ptat_t0 = 0
let ptat_peak = 0
let bias_t0 = 0
let bias_peak = 0
let pm_ctat_deg = 0
let pm_ptat_deg = 0
let pm_bias_deg = 0
let freq = 0
let rv_ctat = 0
let id_ctat = 0
let rv_core = 0
let id_core = 0
let rv_bias = 0
let id_bias = 0

save i(vsrc) v(xdut.pb) v(xdut.vctat) v(xdut.vfb) v(xdut.g21) v(xdut.g22) v(xdut.nb) v(xdut.g2) i(v.xdut.vloop_ctat) i(v.xdut.vloop_core) i(v.xdut.vloop_bias)
tran 1u 6m 0 5u
meas tran src avg i(vsrc) from=5.5m to=6m
meas tran pb avg v(xdut.pb) from=5.5m to=6m
meas tran vctat avg v(xdut.vctat) from=5.5m to=6m
let const.src_tran = src
let const.pb_tran = pb
let const.vctat_tran = vctat

* loop currents and gate lines of the operating point against the settled state
op
let src_op = i(vsrc)
if abs(src_op/const.src_tran - 1) > 0.02
  let const.loops_ok = 0
end
if abs(v(xdut.pb) - const.pb_tran) > 0.005
  let const.loops_ok = 0
end
if abs(v(xdut.vctat) - const.vctat_tran) > 0.002
  let const.loops_ok = 0
end

* each break is driven twice, by its series source and by a current into its
* gate side, and the two ratios give the return ratio, since above a few kHz
* the gate side of a break is no longer the high impedance that voltage
* injection alone assumes

* ctat follower, broken at the gate of m18
alter @v.xdut.vloop_ctat[acmag] = 1
ac dec 20 10 10meg
let const.rv_ctat = v(xdut.vctat)/v(xdut.vfb)
let const.freq = real(frequency)
alter @v.xdut.vloop_ctat[acmag] = 0
alter @iloop_ctat[acmag] = 1
ac dec 20 10 10meg
let const.id_ctat = -i(v.xdut.vloop_ctat)
alter @iloop_ctat[acmag] = 0
setplot const
let ri = id_ctat/(id_ctat + 1)
let gain_ctat = (ri*rv_ctat - 1)/(ri + rv_ctat - 2)

* the follower is negative feedback, so its return ratio is -gain
let rr = -gain_ctat
let mag = abs(rr)
let ph = cph(rr)
let ctat_t0 = real(mag[0])
let found = 0
let k = 0
while k < length(mag)
  if found = 0
    if mag[k] < 1
      let found = 1
      if k > 0
        let pm_ctat_deg = 180 + ph[k]
        let ctat_fc_khz = freq[k]/1e3
      end
    end
  end
  let k = k + 1
end

* ptat beta-multiplier, broken between m21 and m22
alter @v.xdut.vloop_core[acmag] = 1
ac dec 20 10 10meg
let const.rv_core = v(xdut.g21)/v(xdut.g22)
alter @v.xdut.vloop_core[acmag] = 0
alter @iloop_core[acmag] = 1
ac dec 20 10 10meg
let const.id_core = -i(v.xdut.vloop_core)
alter @iloop_core[acmag] = 0
setplot const
let ri = id_core/(id_core + 1)
let gain_core = (ri*rv_core - 1)/(ri + rv_core - 2)

let ptat_t0 = real(gain_core[0])
let ptat_peak = vecmax(abs(gain_core))
if ptat_t0 > 0.1
  if ptat_t0 < 0.9
    if ptat_peak < 0.9
      let pm_ptat_deg = 180
    end
  end
end

* oguey beta-multiplier, broken between m1 and m2
alter @v.xdut.vloop_bias[acmag] = 1
ac dec 20 10 10meg
let const.rv_bias = v(xdut.nb)/v(xdut.g2)
alter @v.xdut.vloop_bias[acmag] = 0
alter @iloop_bias[acmag] = 1
ac dec 20 10 10meg
let const.id_bias = -i(v.xdut.vloop_bias)
alter @iloop_bias[acmag] = 0
setplot const
let ri = id_bias/(id_bias + 1)
let gain_bias = (ri*rv_bias - 1)/(ri + rv_bias - 2)

let bias_t0 = real(gain_bias[0])
let bias_peak = vecmax(abs(gain_bias))
if bias_t0 > 0.1
  if bias_t0 < 0.9
    if bias_peak < 0.9
      let pm_bias_deg = 180
    end
  end
end

* a loop resting elsewhere than the settled state judges nothing
if loops_ok = 0
  let pm_bias_deg = 0
  let pm_ctat_deg = 0
  let pm_ptat_deg = 0
end
print loops_ok ctat_t0 ctat_fc_khz ptat_t0 ptat_peak bias_t0 bias_peak
print pm_bias_deg pm_ctat_deg pm_ptat_deg
.endc
.end
