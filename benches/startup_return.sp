Start-up injection at a supply return, with the sense at a dead loop's leftover

.option method=gear

* settled, then a sag to 0.6 V in 1 ms and a return in 1 ms, as the slow sag row applies it
.param sag_at=3m
.param sag_level=0.6
.param sag_edge=1m
* what the loops leave on the sense line while the supply is low: half the floor of the
* start-up's release row, which a dead loop stays under, against 0.69 nA settled
.param leftover=0.05n
.csparam sag_at={sag_at}
.csparam sag_edge={sag_edge}
.csparam leftover={leftover}

Vdd vdd 0 pwl(0 0 1u {vdd} {sag_at} {vdd} {sag_at + sag_edge} {sag_level} {sag_at + 2*sag_edge} {vdd})
Xdut vdd 0 pb pc pcas tg tail sense inj push startup

* the level above joins INJ to VSS and PUSH to VDD
Vinj inj 0 0
Vpush vdd push 0

* the core's sense copy, rising to its settled 0.69 nA over the first millisecond as the
* loops would, so the start-up injects and releases, then falling to the leftover as the
* supply falls and staying there through the return
Isense sense 0 pwl(0 0 1m 0.69n {sag_at} 0.69n {sag_at + sag_edge} {leftover})

* the lines the start-up pulls, loaded as the blocks load them
.include benches/startup_loads.sp

.control
set num_threads=1

let t_back = sag_at + 2*sag_edge
let t_stop = t_back + 1m
save i(vinj)
tran 1u $&t_stop 0 5u

* the pulls' largest current from the start of the return to the end of the run
let t_from = t_back - sag_edge
let pulled = abs(i(vinj))
meas tran pull max pulled from=$&t_from to=$&t_stop
* released before the sag, or a pull after the return would be the power-up's own
let t_before = sag_at - 0.1m
meas tran before find pulled at=$&t_before
let before_pa = before*1e12
let return_na = pull*1e9
if before > 100p
  let return_na = 0
end
print before_pa return_na
.endc
.end
