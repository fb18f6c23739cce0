* case_nand2b: static NAND with one inverted input, Y = !(!A_N & B)
.subckt case_nand2b Y A_N B VDD VSS
* input inverter, a_inv = !A_N
XP0 a_inv A_N VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 a_inv A_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* NAND2 of a_inv and B
XP1 Y a_inv VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 Y a_inv n_y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 n_y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends case_nand2b
