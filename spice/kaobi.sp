.subckt kaobi VDD VSS ISRC ISNK1 ISNK2

* the Oguey loop closes on NB, the core's on gate21, and the start-up's pulls
* return to VSS; the stability and start-up testbenches wire the blocks themselves
* to open or read them
Xbias VDD VSS PB NB PCAS NCAS TG NB oguey_bias
Xctat VDD VSS PB NB PCAS NCAS V1 VCTAT TAIL ctat_gen
Xref VX VCTAT V1 VSS ref_mos
Xcore VDD VSS PCAS NCAS PC VX IIN SENSE G21 G21 ptat_core
Xbank VDD VSS IIN ISRC ISNK1 ISNK2 mirror_bank
Xstart VDD VSS PB PC PCAS TG TAIL SENSE VSS VDD startup
.ends
