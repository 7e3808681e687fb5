ptat_core VX with its loop closed and loaded as in the circuit

* trapezoidal integration rings on capacitor currents once the time step grows
.option method=gear

.include spice/oguey_bias.sp
.include spice/ctat_bias.sp
.include spice/ctat_pair.sp
.include spice/ctat_gen.sp
.include spice/ref_mos.sp
.include spice/mirror_bank.sp
.include spice/startup.sp

Vdd vdd 0 pwl(0 0 10u {vdd})

* bias lines from the Oguey block, its loop closed on NB
Xbias vdd 0 pb nb pcas ncas tg nb oguey_bias

* the core with its loop closed, G21 on G22
Xdut vdd 0 pcas ncas pc vx iout sense g21 g21 ptat_core

* md and mref, fed by the CTAT generator
Xctat vdd 0 pb nb pcas ncas v1 vctat tail ctat_gen
Xref vx vctat v1 0 ref_mos

* the bank on IOUT, its outputs into receiver diodes
Vout iout bank 0
Xbank vdd 0 bank isrc isnk1 isnk2 mirror_bank
XLsrc isrc isrc 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLsnk1 isnk1 isnk1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLsnk2 isnk2 isnk2 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* the start-up with its sense diode on SENSE, pulls returned to VSS
Xstart vdd 0 pb pc pcas tg tail sense 0 vdd startup

* thermal voltage at the run's temperature, to read VX in UT
Bvt vt 0 v=8.617333e-5*(temper+273.15)
Rvt vt 0 1meg

.control
set num_threads=1
save v(vx) i(vout) v(vt)
tran 1u 6m 0 5u

* settled window
meas tran vx avg v(vx) from=5.5m to=6m
meas tran out avg i(vout) from=5.5m to=6m
meas tran ut avg v(vt) from=5.5m to=6m

let vx_mv = vx*1e3
let vx_ut = vx/ut
let iout_na = out*1e9
print vx_mv vx_ut iout_na
.endc
.end
