* case_xor2: static XOR, X = A ^ B; a NOR2 into an AOI21, X = !((A & B) | !(A | B)), 10 devices
.subckt case_xor2 X A B VDD VSS
* first stage, nor_ab = !(A | B)
XP0 p_n A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP1 nor_ab B p_n VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN0 nor_ab A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XN1 nor_ab B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* second stage, X = !((A & B) | nor_ab)
XP2 p_x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP3 p_x B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP4 X nor_ab p_x VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 X A n_x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 n_x B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 X nor_ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends case_xor2
