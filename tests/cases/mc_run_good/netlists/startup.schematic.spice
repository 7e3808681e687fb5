.subckt startup VDD VSS PB PC SENSE
.ends
