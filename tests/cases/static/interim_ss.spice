* fq_ss before its replicas were added, kept because every column of its plan holds an nMOS and a pMOS
* interim delay: a chain of long-channel inverters in place of the evaluate replica
.subckt interim_ss CLK SS1 SS2 VDD VSS
*.PININFO CLK:I SS1:O SS2:O VDD:B VSS:B
* input inverter
XIN_N clk_inverted CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIN_P clk_inverted CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* SS1 driver
XSS1_N SS1 clk_inverted VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XSS1_P SS1 clk_inverted VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* delay chain
XD1_N delay1 clk_inverted VSS VSS sg13_lv_nmos w=0.3u l=0.9u ng=1
XD1_P delay1 clk_inverted VDD VDD sg13_lv_pmos w=0.6u l=0.9u ng=1
XD2_N delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.9u ng=1
XD2_P delay2 delay1 VDD VDD sg13_lv_pmos w=0.6u l=0.9u ng=1
XD3_N delay3 delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.9u ng=1
XD3_P delay3 delay2 VDD VDD sg13_lv_pmos w=0.6u l=0.9u ng=1
XD4_N delay4 delay3 VSS VSS sg13_lv_nmos w=0.3u l=0.9u ng=1
XD4_P delay4 delay3 VDD VDD sg13_lv_pmos w=0.6u l=0.9u ng=1

* SS2 driver
XSS2_N SS2 delay4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XSS2_P SS2 delay4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends interim_ss
