* case_nand3: static three-input NAND, Y = !(A & B & C)
.subckt case_nand3 Y A B C VDD VSS
* pull-up, three PMOS in parallel
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-down, three NMOS in series from Y to VSS
XN0 Y A n_ab VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 n_ab B n_bc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 n_bc C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends case_nand3
