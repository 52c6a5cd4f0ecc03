* a precharged nMOS stack read by a detector with a long pMOS, as in fq_ss's replicas
.subckt replica START REF DONE VDD VSS
XPRECHARGE node START VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCONTROL bottom START VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XLOGIC1 node REF middle1 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XLOGIC2 middle1 REF middle2 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XLOGIC3 middle2 REF bottom VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XSENSE_N1 DONE node VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XSENSE_N2 DONE node VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XSENSE_P DONE node VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
.ends replica
