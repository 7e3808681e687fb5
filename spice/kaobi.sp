.subckt kaobi VDD VSS ISRC ISNK1 ISNK2

Xbias VDD VSS PB NB PCAS NCAS TG oguey_bias
Xctat VDD VSS PB NB PCAS NCAS V1 VCTAT TAIL ctat_gen
Xref VX VCTAT V1 VSS ref_mos
Xcore VDD VSS PCAS NCAS PC VX IIN SENSE ptat_core
Xbank VDD VSS IIN ISRC ISNK1 ISNK2 mirror_bank
Xstart VDD VSS PB PC PCAS TG TAIL SENSE startup

* wire loads between blocks
Cw_pb PB VSS 10f
Cw_nb NB VSS 10f
Cw_pcas PCAS VSS 15f
Cw_ncas NCAS VSS 15f
Cw_v1 V1 VSS 5f
Cw_vctat VCTAT VSS 10f
Cw_vx VX VSS 5f
Cw_pc PC VSS 10f
Cw_iin IIN VSS 10f
Cw_sense SENSE VSS 5f
Cw_tg TG VSS 5f
Cw_tail TAIL VSS 5f
.ends
