* fq_inv_t1 with a second logic device whose gate is on VDD
.subckt fq_inv_t1 A P1 P2 Y VDD VSS
XPRE P1 P1 Y VSS sg13_lv_nmos w=0.8u l=0.5u ng=1
XCTL Y P2 n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XA n1 A P1 VSS sg13_lv_nmos w=0.5u l=0.8u ng=1
XK n1 VDD P1 VSS sg13_lv_nmos w=0.5u l=0.8u ng=1
.ends fq_inv_t1
