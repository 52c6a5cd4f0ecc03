.subckt fq_nand3_t2 A B C P2 P3 Y VDD VSS
XPRE P2 P2 Y VSS sg13_lv_nmos w=0.4u l=0.3u ng=1
XCTL Y P3 n1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XA n1 A n2 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XB n2 B n3 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XC n3 C P2 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
.ends fq_nand3_t2
