kaobi output current noise, small-signal about the settled operating point

* ngspice's devices make no noise in a transient, so the noise comes from .noise
* about the operating point; the start-up leaves the loops no rest state at zero
* current, and the printed operating currents show which state was found

.include spice/ctat_gen.sp
.include spice/kaobi.sp

Vdd vdd 0 {vdd} ac 1
Vrx vrx 0 {vdd}
Xdut vdd 0 isrc isnk1 isnk2 kaobi

* receiver mirror inputs
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* source current as a voltage, one volt an ampere
Hsrc nsrc 0 Vsrc 1

.control
set num_threads=1
op
let op_src_na = i(vsrc)*1e9
let op_snk1_na = i(vsnk1)*1e9
let op_snk2_na = i(vsnk2)*1e9
print op_src_na op_snk1_na op_snk2_na

* spectrum from 1 Hz, ten points a decade, so 1 kHz and 100 kHz are points 30 and 50
noise v(nsrc) vdd dec 10 1 100k
setplot noise1
let noise_1hz_fa = onoise_spectrum[0]*1e15
let noise_1khz_fa = onoise_spectrum[30]*1e15
let noise_100khz_fa = onoise_spectrum[50]*1e15
print noise_1hz_fa noise_1khz_fa noise_100khz_fa

* rms over 1 Hz to 100 kHz, against the source's own current
setplot noise2
let rms_pa = onoise_total*1e12
let rms_pct = onoise_total/abs(op1.op_src_na*1e-9)*100
print rms_pa rms_pct
.endc
.end
