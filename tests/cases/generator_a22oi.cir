* case_a22oi: static AND-OR-invert, Y = !((A1 & A2) | (B1 & B2))
.subckt case_a22oi Y A1 A2 B1 B2 VDD VSS
* pull-up, A1 parallel A2, in series with B1 parallel B2
XP0 p_m A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1 p_m A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y B1 p_m VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP3 Y B2 p_m VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-down, A1 series A2, in parallel with B1 series B2
XN0 Y A1 n_a VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 n_a A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 Y B1 n_b VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 n_b B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends case_a22oi
