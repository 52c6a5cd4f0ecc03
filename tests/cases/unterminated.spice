.subckt fq_inv_t1 A P1 P2 Y VDD VSS
XPRE P1 P1 Y VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
