.subckt ref_mos VX VCTAT V1 VSS

* md, eight fingers at mref's width, each drawn beside an mref stack of its own
* the short md against the long mref cancels the bias tempco, set by md's length
XMd1 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.05 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd2 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.05 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd3 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.05 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd4 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.05 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd5 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.05 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd6 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.05 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd7 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.05 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd8 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.05 ad=1.015 as=1.015 pd=7.58 ps=7.58

* mref in subthreshold triode, eight stacks of two 6.4 um segments
* the stack count follows md, and the segment length trims the output to 10 nA
XMref1a VX VCTAT ref1 VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref1b ref1 VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref2a VX VCTAT ref2 VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref2b ref2 VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref3a VX VCTAT ref3 VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref3b ref3 VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref4a VX VCTAT ref4 VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref4b ref4 VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref5a VX VCTAT ref5 VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref5b ref5 VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref6a VX VCTAT ref6 VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref6b ref6 VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref7a VX VCTAT ref7 VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref7b ref7 VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref8a VX VCTAT ref8 VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref8b ref8 VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends
