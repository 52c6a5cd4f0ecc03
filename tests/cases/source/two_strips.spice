* a type 2 gate, Y = !(A & B | C), the two-device strip first
.subckt two_strips A B C P2 P3 Y VDD VSS
XPRE P2 P2 Y VSS sg13_lv_nmos w=0.4u l=0.3u ng=1
XA Y A n1 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XB n1 B n2 VSS sg13_lv_nmos w=0.6u l=0.5u ng=1
XC Y C n2 VSS sg13_lv_nmos w=1.0u l=0.3u ng=1
XCTL n2 P3 P2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
.ends two_strips
