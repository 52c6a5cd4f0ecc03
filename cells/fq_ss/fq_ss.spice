* Written by `python -m flank_quad.source cells/fq_ss/fq_ss.source.toml` (flank_quad.source) and not to be edited.
* fq_ss: synchronous-signal source. SS1 is CLK buffered. SS2 rises when the replica of the t1 work
* (the type 4 inverter of the joint sizing) has discharged after CLK rises, and falls when the replica of the t3 gate
* (fq_nand3_t2) has discharged after CLK falls.
.subckt fq_ss CLK REF SS1 SS2 VDD VSS
*.PININFO CLK:I REF:I SS1:O SS2:O VDD:B VSS:B
* input and SS1
XIN_N clk_inverted CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIN_P clk_inverted CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XSS1_N SS1 clk_inverted VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XSS1_P SS1 clk_inverted VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XBUFFER_N clk_buffered clk_inverted VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XBUFFER_P clk_buffered clk_inverted VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* start delay
XDELAY1_N delay1 clk_buffered VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XDELAY1_P delay1 clk_buffered VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDELAY1_LOAD_N VSS delay1 VSS VSS sg13_lv_nmos w=0.74u l=1u ng=1
XDELAY1_LOAD_P VDD delay1 VDD VDD sg13_lv_pmos w=1.12u l=1u ng=1
XDELAY2_N delay2 delay1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XDELAY2_P delay2 delay1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDELAY2_LOAD_N VSS delay2 VSS VSS sg13_lv_nmos w=0.74u l=1u ng=1
XDELAY2_LOAD_P VDD delay2 VDD VDD sg13_lv_pmos w=1.12u l=1u ng=1
XDELAY3_N delay3 delay2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XDELAY3_P delay3 delay2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDELAY3_LOAD_N VSS delay3 VSS VSS sg13_lv_nmos w=0.74u l=1u ng=1
XDELAY3_LOAD_P VDD delay3 VDD VDD sg13_lv_pmos w=1.12u l=1u ng=1
XDELAY4_N delay4 delay3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XDELAY4_P delay4 delay3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDELAY4_LOAD_N VSS delay4 VSS VSS sg13_lv_nmos w=0.74u l=1u ng=1
XDELAY4_LOAD_P VDD delay4 VDD VDD sg13_lv_pmos w=1.12u l=1u ng=1
XDELAY5_N delay5 delay4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XDELAY5_P delay5 delay4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* first replica
XFIRST_PRECHARGE first_node delay4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XFIRST_CONTROL first_stack delay4 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XFIRST_LOGIC1 first_node REF first_stack VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XFIRST_LOAD_N VSS first_node VSS VSS sg13_lv_nmos w=0.74u l=0.65u ng=1
XFIRST_LOAD_P VDD first_node VDD VDD sg13_lv_pmos w=1.12u l=0.65u ng=1
XFIRST_SENSE_N1 first_done first_node VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XFIRST_SENSE_N2 first_done first_node VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XFIRST_SENSE_P first_done first_node VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* third replica
XTHIRD_PRECHARGE third_node delay5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XTHIRD_CONTROL third_stack delay5 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XTHIRD_LOGIC1 third_node REF third_logic1 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XTHIRD_LOGIC2 third_logic1 REF third_logic2 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XTHIRD_LOGIC3 third_logic2 REF third_stack VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XTHIRD_LOAD_N VSS third_node VSS VSS sg13_lv_nmos w=0.74u l=0.85u ng=1
XTHIRD_LOAD_P VDD third_node VDD VDD sg13_lv_pmos w=1.12u l=0.85u ng=1
XTHIRD_SENSE_N1 third_done third_node VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XTHIRD_SENSE_N2 third_done third_node VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XTHIRD_SENSE_P third_done third_node VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1

* slot latch
XSET_NA slot_low first_done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSET_NB slot_low slot_high VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSET_PA set_middle first_done VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XSET_PB slot_low slot_high set_middle VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XRESET_NA slot_high third_done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRESET_NB slot_high slot_low VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRESET_PA reset_middle third_done VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XRESET_PB slot_high slot_low reset_middle VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* SS2 driver
XSS2_N SS2 slot_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XSS2_P SS2 slot_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends fq_ss
