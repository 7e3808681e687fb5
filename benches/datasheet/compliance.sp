kaobi output compliance of the mirror bank

* 10 nA into the bank, as the core's copy gives it, and each output swept;
* the compliance is the least voltage across the output that keeps its current
* within 1% of its value with 0.5 V across

Vdd vdd 0 {vdd}
Iin vdd iin 10n
Xbank vdd 0 iin isrc isnk1 isnk2 mirror_bank
Vsrc isrc 0 0.45
Vsnk1 isnk1 0 1.2
Vsnk2 isnk2 0 1.2

.control
set num_threads=1

* source, from VDD down to the output
dc vsrc 0 1.95 0.005
let across = v(vdd) - v(isrc)
let current = i(vsrc)
meas dc src_mid find current when across=0.5
let src_edge = 0.99*src_mid
meas dc src_at find v(isrc) when current=src_edge fall=1
let src_compliance_v = v(vdd)[0] - src_at
print src_compliance_v

* sink 1, from the output down to VSS
dc vsnk1 0 1.95 0.005
let current = -i(vsnk1)
meas dc snk_mid find current when v-sweep=0.5
let snk_edge = 0.99*snk_mid
meas dc snk_at find v-sweep when current=snk_edge rise=1
let snk_compliance_v = snk_at

print snk_compliance_v
.endc
.end
