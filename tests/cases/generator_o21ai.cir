* case_o21ai: static OR-AND-invert, Y = !((A1 | A2) & B1)
.subckt case_o21ai Y A1 A2 B1 VDD VSS
* pull-up, A1 series A2, in parallel with B1
XP0 p_a A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 Y A2 p_a VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y B1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-down, A1 parallel A2, in series with B1
XN0 n_a A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 n_a A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 Y B1 n_a VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends case_o21ai
