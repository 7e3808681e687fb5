.subckt ref_mos VX VCTAT V1 VSS

* md, 2/1.8 so that its threshold slope against the longer mref cancels the bias tempco
XMd V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mref in subthreshold triode, two 10 um segments, width sets 10 nA at tt
XMref1 VX VCTAT ref_mid VSS sky130_fd_pr__nfet_01v8 W=3.5 L=10 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref2 ref_mid VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=10 ad=1.015 as=1.015 pd=7.58 ps=7.58

* wire loads
Cw_ref_mid ref_mid VSS 2f
.ends
