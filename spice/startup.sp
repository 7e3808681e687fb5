.subckt startup VDD VSS PB PC SENSE

* power-up coupling, about 1 pF of mim
* large against the injector gates and SENSE junctions, so SENSE follows the ramp
XCen SENSE VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* injectors into both loops
* 0.5/4 sinks microamps with SENSE near VDD and a few pA with SENSE at VX
XMinjb PB SENSE inj VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinjc PC SENSE inj VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* zero-volt probe so that testbenches can read the injected current
Vinj inj VSS 0
.ends
