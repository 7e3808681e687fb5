.subckt ctat_gen VDD VSS PB NB PCAS NCAS V1 VCTAT TAIL

* the bias copies into md, the pair tail and the follower's capacitor
Xbias VDD VSS PB NB PCAS V1 VCTAT TAIL ctat_bias

* the follower's loop closes here, VFB on VCTAT; the stability testbench opens it
Xpair VDD VSS V1 VCTAT VCTAT TAIL PCAS NCAS ctat_pair
.ends
