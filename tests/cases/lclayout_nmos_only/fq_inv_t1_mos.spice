* fq_inv_t1 as lclayout reads it: M lines, and a model name that starts with n for nMOS
.subckt fq_inv_t1 A P1 P2 Y VDD VSS
MPRE P1 P1 Y VSS nmos w=0.4u l=0.3u
MCTL Y P2 n1 VSS nmos w=0.3u l=0.13u
MA n1 A P1 VSS nmos w=0.5u l=0.3u
.ends fq_inv_t1
