* ifx_einvn_1 with a non-ASCII letter in the pull-down stack node
.subckt ifx_name_non_ascii Z A TE_B VDD VSS
XP0 TE TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN0 TE TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 pull_up TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Z A pull_up VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 pull_dówn TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Z A pull_dówn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_name_non_ascii
