.subckt ref_mos VX VCTAT V1 VSS

* md, sixteen fingers at mref's width, each drawn beside an mref stack of its own
* the short md against the long mref cancels the bias tempco, set by md's length
* twice the bias current into twice the fingers keeps v1 and halves md's mismatch
XMd1 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd2 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd3 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd4 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd5 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd6 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd7 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd8 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd9 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd10 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd11 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd12 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd13 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd14 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd15 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMd16 V1 V1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2.1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* mref in subthreshold triode, sixteen stacks of four 6.53 um segments
* the stack count follows md, and the stack length trims the output to 10 nA
XMref1a VX VCTAT ref1a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref1b ref1a VCTAT ref1b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref1c ref1b VCTAT ref1c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref1d ref1c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref2a VX VCTAT ref2a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref2b ref2a VCTAT ref2b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref2c ref2b VCTAT ref2c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref2d ref2c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref3a VX VCTAT ref3a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref3b ref3a VCTAT ref3b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref3c ref3b VCTAT ref3c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref3d ref3c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref4a VX VCTAT ref4a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref4b ref4a VCTAT ref4b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref4c ref4b VCTAT ref4c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref4d ref4c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref5a VX VCTAT ref5a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref5b ref5a VCTAT ref5b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref5c ref5b VCTAT ref5c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref5d ref5c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref6a VX VCTAT ref6a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref6b ref6a VCTAT ref6b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref6c ref6b VCTAT ref6c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref6d ref6c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref7a VX VCTAT ref7a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref7b ref7a VCTAT ref7b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref7c ref7b VCTAT ref7c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref7d ref7c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref8a VX VCTAT ref8a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref8b ref8a VCTAT ref8b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref8c ref8b VCTAT ref8c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref8d ref8c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref9a VX VCTAT ref9a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref9b ref9a VCTAT ref9b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref9c ref9b VCTAT ref9c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref9d ref9c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref10a VX VCTAT ref10a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref10b ref10a VCTAT ref10b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref10c ref10b VCTAT ref10c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref10d ref10c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref11a VX VCTAT ref11a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref11b ref11a VCTAT ref11b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref11c ref11b VCTAT ref11c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref11d ref11c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref12a VX VCTAT ref12a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref12b ref12a VCTAT ref12b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref12c ref12b VCTAT ref12c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref12d ref12c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref13a VX VCTAT ref13a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref13b ref13a VCTAT ref13b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref13c ref13b VCTAT ref13c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref13d ref13c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref14a VX VCTAT ref14a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref14b ref14a VCTAT ref14b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref14c ref14b VCTAT ref14c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref14d ref14c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref15a VX VCTAT ref15a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref15b ref15a VCTAT ref15b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref15c ref15b VCTAT ref15c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref15d ref15c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref16a VX VCTAT ref16a VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref16b ref16a VCTAT ref16b VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref16c ref16b VCTAT ref16c VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMref16d ref16c VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=6.53 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends
