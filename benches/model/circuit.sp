KAOBI model bench: the whole transistor circuit at each point of the comparison grid

* Placeholders between at-signs are filled in by model/bench.py.
* trapezoidal integration rings on capacitor currents once the time step grows
.option method=gear

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ctat_gen.sp
.include @ROOT@/spice/kaobi.sp

* each point starts from the operating point at its supply, as the iout bench does
.param vsup = 1.8
Vdd vdd 0 {vsup}
Vrx vrx 0 {vsup}
Xdut vdd 0 isrc isnk1 isnk2 kaobi

* receiver mirror inputs
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
echo "temp_c vdd_v isrc isnk1 isnk2 idd" > @OUT@/circuit.dat
@POINTS@
.endc
.end
