KAOBI model block run: the bank's copy ratios and output conductances

* Placeholders between at-signs are filled in by model/bench.py.
.include @HEADER@
.include @NETLIST@

* a 10 nA input and a source on each output
Vdd vdd 0 1.8
Iin vdd iin 10n
Xbank vdd 0 iin isrc isnk1 isnk2 mirror_bank
Vsrc isrc 0 0.45
Vsnk1 isnk1 0 1.3
Vsnk2 isnk2 0 1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t @TEMPS@
  set temp = $t
  dc vsrc 0.25 1.45 0.2
  let temp_c = 0*v(isrc) + $t
  let vdd_v = 0*v(isrc) + 1.8
  let vout = 1.8 - v(isrc)
  let iout = i(vsrc)
  let idd = -i(vdd)
  wrdata @OUT@/bank_src.dat temp_c vdd_v vout iout idd
  dc vsnk1 0.4 1.6 0.2
  let temp_c = 0*v(isnk1) + $t
  let vdd_v = 0*v(isnk1) + 1.8
  let vout = v(isnk1)
  let iout = -i(vsnk1)
  let idd = -i(vdd)
  wrdata @OUT@/bank_snk1.dat temp_c vdd_v vout iout idd
  dc vsnk2 0.4 1.6 0.2
  let temp_c = 0*v(isnk2) + $t
  let vdd_v = 0*v(isnk2) + 1.8
  let vout = v(isnk2)
  let iout = -i(vsnk2)
  let idd = -i(vdd)
  wrdata @OUT@/bank_snk2.dat temp_c vdd_v vout iout idd
end
.endc
.end
