* ref_mos, extracted by Magic
.subckt ref_mos VX VCTAT V1 VSS
.ends
