* ifx_einvn_1 with XN1 drawn at l=0.14u, so the cell has two gate lengths
.subckt ifx_two_lengths Z A TE_B VDD VSS
* enable inverter
XP0 TE TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN0 TE TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* pull-up stack
XP1 pull_up TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Z A pull_up VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-down stack
XN2 pull_down TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Z A pull_down VSS sg13_lv_nmos w=0.74u l=0.14u ng=1 m=1
.ends ifx_two_lengths
