* fq_nand3_t2: type 2 four-phase NAND3, Y = !(A & B & C)
* precharge in t1 and t2 (P2), evaluate in t3 (P3 alone), control device at the bottom
.subckt fq_nand3_t2 A B C P2 P3 Y VDD VSS
XPRE P2 P2 Y VSS sg13_lv_nmos w=0.4u l=0.3u ng=1
XA Y A n1 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XB n1 B n2 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XC n2 C n3 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XCTL n3 P3 P2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
.ends fq_nand3_t2
