* fq_aoi22_t3: type 3 AND-OR-invert, Y = !(A & B | C & D), two strips of two devices
.subckt fq_aoi22_t3 A B C D P3 P4 Y VDD VSS
XPRE P3 P3 Y VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XCTL Y P4 n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XA n1 A n2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XB n2 B P3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XC n1 C n3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XD n3 D P3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends fq_aoi22_t3
