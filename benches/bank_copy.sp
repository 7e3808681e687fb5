mirror bank copy error with a 10 nA input

.option method=gear

Vdd vdd 0 pwl(0 0 10u {vdd})
Xdut vdd 0 iin isrc isnk1 isnk2 mirror_bank

* test current through a pfet, so IIN sees a real source impedance
Iref bias 0 10n
XPbias bias bias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPin feed bias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vin feed iin 0

* receiver mirror inputs
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save i(vin) i(vsrc) i(vsnk1) i(vsnk2)
tran 1u 3m 0 5u

* settled window
meas tran in avg i(vin) from=2.5m to=3m
meas tran src avg i(vsrc) from=2.5m to=3m
meas tran snk1 avg i(vsnk1) from=2.5m to=3m
meas tran snk2 avg i(vsnk2) from=2.5m to=3m

let iin_na = in*1e9
let isrc_na = src*1e9
let isnk1_na = snk1*1e9
let isnk2_na = snk2*1e9

* each output against the input actually delivered
let err_src = abs(isrc_na/iin_na - 1)*100
let err_snk1 = abs(isnk1_na/iin_na - 1)*100
let err_snk2 = abs(isnk2_na/iin_na - 1)*100
let copy_err_pct = err_src
if err_snk1 > copy_err_pct
  let copy_err_pct = err_snk1
end
if err_snk2 > copy_err_pct
  let copy_err_pct = err_snk2
end

print iin_na isrc_na isnk1_na isnk2_na err_src err_snk1 err_snk2 copy_err_pct
.endc
.end
