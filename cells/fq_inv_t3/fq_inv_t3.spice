* fq_inv_t3: type 3 four-phase inverter, Y = !A
* precharge in t3 (P3), evaluate in t4 (P4 alone), control device at Y
.subckt fq_inv_t3 A P3 P4 Y VDD VSS
XPRE P3 P3 Y VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XCTL Y P4 n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XA n1 A P3 VSS sg13_lv_nmos w=0.5u l=0.8u ng=1
.ends fq_inv_t3
