ref_mos current ratio at a fixed gate offset and drain voltage

.option method=gear
.param offset=50m

Vdd vdd 0 {vdd}
Xdut vx vctat v1 0 ref_mos

* md carries its 20 nA design current, mref sees V1 plus the offset on its gate
* the offset scales with absolute temperature, as the pair's VGG does, so the exponential term of the ratio
* stays nearly constant from 0 to 70 C
Ibias vdd v1 20n
Bctat vctat 0 v=v(v1)+{offset}*(temper+273.15)/300.15

* drain held at the core's VX
Vx vx 0 44m

.control
set num_threads=1
save v(v1) i(vx)
op

let v1_mv = v(v1)*1e3
let iref_na = abs(i(vx))*1e9
* against the 10 nA output that mref sets
let iref_ratio = iref_na/10
print v1_mv iref_na iref_ratio
.endc
.end
