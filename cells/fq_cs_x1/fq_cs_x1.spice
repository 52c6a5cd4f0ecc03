* fq_cs_x1: local clock generator, four phases from SS1 and SS2
* the non-overlap feedback is taken from the driven P2 and P4 lines
* each phase driver is two fingers, sized for a 40 fF stand-in phase load
.subckt fq_cs_x1 SS1 SS2 P1 P2 P3 P4 VDD VSS
*.PININFO SS1:I SS2:I P1:O P2:O P3:O P4:O VDD:B VSS:B
* input inverters
XSS1I_N ss1_inverted SS1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XSS1I_P ss1_inverted SS1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XSS2I_N ss2_inverted SS2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XSS2I_P ss2_inverted SS2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* P2 = NOR(not SS1, P4 line), buffered
XP2NOR_NA p2_nor ss1_inverted VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2NOR_NB p2_nor P4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2NOR_PA p2_stack ss1_inverted VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2NOR_PB p2_nor P4 p2_stack VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2MID_N p2_middle p2_nor VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2MID_P p2_middle p2_nor VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2DRV_NA P2 p2_middle VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2DRV_NB P2 p2_middle VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2DRV_PA P2 p2_middle VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2DRV_PB P2 p2_middle VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* P4 = NOR(SS1, P2 line), buffered
XP4NOR_NA p4_nor SS1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4NOR_NB p4_nor P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4NOR_PA p4_stack SS1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4NOR_PB p4_nor P2 p4_stack VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4MID_N p4_middle p4_nor VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4MID_P p4_middle p4_nor VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4DRV_NA P4 p4_middle VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4DRV_NB P4 p4_middle VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4DRV_PA P4 p4_middle VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4DRV_PB P4 p4_middle VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* P1 = P2 line and not SS2
XP1NAND_NA p1_nand P2 p1_stack VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1NAND_NB p1_stack ss2_inverted VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1NAND_PA p1_nand P2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1NAND_PB p1_nand ss2_inverted VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1DRV_NA P1 p1_nand VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1DRV_NB P1 p1_nand VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1DRV_PA P1 p1_nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1DRV_PB P1 p1_nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* P3 = P4 line and SS2
XP3NAND_NA p3_nand P4 p3_stack VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3NAND_NB p3_stack SS2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3NAND_PA p3_nand P4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3NAND_PB p3_nand SS2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3DRV_NA P3 p3_nand VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3DRV_NB P3 p3_nand VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3DRV_PA P3 p3_nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3DRV_PB P3 p3_nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends fq_cs_x1
