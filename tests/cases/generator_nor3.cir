* case_nor3: static three-input NOR, Y = !(A | B | C)
.subckt case_nor3 Y A B C VDD VSS
* pull-up, three PMOS in series from VDD to Y
XP0 p_a A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 p_b B p_a VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y C p_b VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-down, three NMOS in parallel
XN0 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
XN2 Y C VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
.ends case_nor3
