* a type 4 gate with two strips of one device, the weaker one second
.subckt equal_strips A B P4 P1 Y VDD VSS
XPRE P4 P4 Y VSS sg13_lv_nmos w=0.4u l=0.3u ng=1
XA Y A n1 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XB Y B n1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XCTL n1 P1 P4 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
.ends equal_strips
