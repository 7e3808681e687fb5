* kaobi wired block by block, as spice/kaobi.sp wires it, with a zero-volt source in
* each loop and on the start-up's returns, for the testbenches that open a loop or
* read the injector
.subckt kaobi_probed VDD VSS ISRC ISNK1 ISNK2
Xbias VDD VSS PB NB PCAS NCAS TG G2 oguey_bias
Vloop_bias G2 NB 0
Xcb VDD VSS PB NB PCAS V1 VCTAT TAIL ctat_bias
Xpair VDD VSS V1 VFB VCTAT TAIL PCAS NCAS ctat_pair
Vloop_ctat VFB VCTAT 0
Xref VX VCTAT V1 VSS ref_mos
Xcore VDD VSS PCAS NCAS PC VX IIN SENSE G21 G22 ptat_core
Vloop_core G22 G21 0
Xbank VDD VSS IIN ISRC ISNK1 ISNK2 mirror_bank
Xstart VDD VSS PB PC PCAS TG TAIL SENSE INJ PUSH startup
Vinj INJ VSS 0
Vpush VDD PUSH 0
.ends
