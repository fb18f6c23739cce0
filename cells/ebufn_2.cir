* ifx_ebufn_2: tri-state buffer, Z = A, off while TE_B is high
.subckt ifx_ebufn_2 Z A TE_B VDD VSS
* input inverter
XP0 A_n A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 A_n A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* enable inverter
XP1 TE TE_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 TE TE_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* two pull-up stacks
XP2 pull_up_1 TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP3 Z A_n pull_up_1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP4 pull_up_2 TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP5 Z A_n pull_up_2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* two pull-down stacks
XN3 pull_down_1 TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 Z A_n pull_down_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 pull_down_2 TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 Z A_n pull_down_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_ebufn_2
