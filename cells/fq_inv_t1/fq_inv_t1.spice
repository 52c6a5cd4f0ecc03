* fq_inv_t1: type 1 four-phase inverter, Y = !A
* precharge in t1 (P1), evaluate in t2 (P2 alone), control device at Y
.subckt fq_inv_t1 A P1 P2 Y VDD VSS
XPRE P1 P1 Y VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XCTL Y P2 n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XA n1 A P1 VSS sg13_lv_nmos w=0.5u l=0.8u ng=1
.ends fq_inv_t1
