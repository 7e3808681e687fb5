KAOBI model block run: Md to Mref current ratio against VX, temperature and supply

* Placeholders between at-signs are filled in by model/bench.py.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ctat_gen.sp

* the bias block feeds the CTAT generator as in the circuit; VX is held by a source
Vdd vdd 0 1.8
Xbias vdd 0 pb nb pcas ncas g nb oguey_bias
Xctat vdd 0 pb nb pcas ncas v1c vctat tail ctat_gen
Vmd v1c v1 0
Xref vx vctat v1 0 ref_mos
Vvx vx 0 0.044
Ikick pb 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t @TEMPS@
  set temp = $t
  * VX from 1.55 to 1.85 UT, about the core's 1.7 UT at every temperature
  let vx_lo = 1.55*8.617333e-5*($t + 273.15)
  let vx_step = 0.05*8.617333e-5*($t + 273.15)
  let vx_hi = vx_lo + 6.5*vx_step
  dc vvx $&vx_lo $&vx_hi $&vx_step
  let temp_c = 0*v(vx) + $t
  let vdd_v = 0*v(vx) + 1.8
  let imd = i(vmd)
  let iref = -i(vvx)
  let idd = -i(vdd)
  wrdata @OUT@/ref.dat temp_c vdd_v imd iref idd
  let vx_mid = 1.7*8.617333e-5*($t + 273.15)
  alter vvx dc = $&vx_mid
  dc vdd 1.5 1.95 0.15
  let temp_c = 0*v(vdd) + $t
  let vx_v = v(vx)
  let imd = i(vmd)
  let iref = -i(vvx)
  let idd = -i(vdd)
  wrdata @OUT@/ref_supply.dat temp_c vx_v imd iref idd
end
.endc
.end
