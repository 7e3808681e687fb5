.subckt startup VDD VSS PB PC SENSE

* sense mirror, gain of ten into run
XMr SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1 run SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMq2 run SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* run starts low with the supply, and an off nfet leaks it low while the sense mirror is idle
XCq run VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMql run VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector drive, a few hundred nA while run is low
* the wide diode keeps kick low, so the threshold copy below can be a thousandth
XMpu kick run VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdi kick kick VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMoff kick run VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release threshold, about a thousandth of the drive
XMth1 run kick th1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMth2 th1 kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injectors into both loops, each a fifth of the drive
XMinjb PB kick inj VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinjc PC kick inj VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* zero-volt probe so that testbenches can read the injected current
Vinj inj VSS 0
.ends
