* fq_ss's input inverter with a second stage whose output reaches nothing
.subckt dangling CLK Y VDD VSS
XIN_N mid CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIN_P mid CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XOUT_N lost mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XOUT_P lost mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XY_N Y CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XY_P Y CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends dangling
