* ifx_einvn_1 without its enable inverter, so nothing drives TE
.subckt ifx_floating_gate_net Z A TE_B VDD VSS
* pull-up stack
XP1 pull_up TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Z A pull_up VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-down stack
XN2 pull_down TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Z A pull_down VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_floating_gate_net
