.subckt oguey_bias VDD VSS PB NB PCAS NCAS
.ends
