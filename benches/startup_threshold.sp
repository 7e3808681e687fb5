start-up release threshold against a slowly rising sense current

.option method=gear

.param hold=1m
.param ramp=20m
.param sense_top=1n
.csparam hold={hold}
.csparam ramp={ramp}
.csparam sense_top={sense_top}

Vdd vdd 0 pwl(0 0 10u {vdd})
Xdut vdd 0 pb pc pcas tg tail sense inj push startup

* the level above joins INJ to VSS and PUSH to VDD
Vinj inj 0 0
Vpush vdd push 0

* the core's sense copy, held off while the supply comes up, then rising at 0.05 nA/ms to
* above its settled 0.69 nA; release lags the threshold by about 0.6 ms, which reads 0.03 nA high
Isense sense 0 pwl(0 0 {hold} 0 {hold + ramp} {sense_top})

* the lines the start-up pulls, loaded as the blocks load them
.include benches/startup_loads.sp

.control
set num_threads=1

let t_stop = hold + ramp
let t_end = t_stop - 0.1m
save i(vinj) i(vpush)
tran 1u $&t_stop 0 20u

* injecting before the ramp, released at its end
meas tran injecting find i(vinj) at=$&hold
meas tran released find i(vinj) at=$&t_end
meas tran t_release when i(vinj)=100p fall=last

let inj_na = injecting*1e9
let end_pa = released*1e12
* a start-up that never injects, or never lets go, reads the full sense current
let release_na = sense_top*(t_release - hold)/ramp*1e9
if injecting < 1n
  let release_na = sense_top*1e9
end
if released > 100p
  let release_na = sense_top*1e9
end
print inj_na end_pa release_na
.endc
.end
