* eight inverters, each read by a gate at the far end of the row, so that eight nets cross one point
.subckt crossing A1 A2 A3 A4 A5 A6 A7 A8 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 VDD VSS
XI1_N n1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI1_P n1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XI2_N n2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI2_P n2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XI3_N n3 A3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI3_P n3 A3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XI4_N n4 A4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI4_P n4 A4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XI5_N n5 A5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI5_P n5 A5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XI6_N n6 A6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI6_P n6 A6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XI7_N n7 A7 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI7_P n7 A7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XI8_N n8 A8 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI8_P n8 A8 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO1_N Y1 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO1_P Y1 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO2_N Y2 n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO2_P Y2 n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO3_N Y3 n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO3_P Y3 n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO4_N Y4 n4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO4_P Y4 n4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO5_N Y5 n5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO5_P Y5 n5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO6_N Y6 n6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO6_P Y6 n6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO7_N Y7 n7 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO7_P Y7 n7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XO8_N Y8 n8 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XO8_P Y8 n8 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends crossing
