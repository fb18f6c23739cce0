* an inverter pair whose inner net is 0, SPICE's ground
.subckt ifx_node_zero Y A VDD VSS
XP0 0 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 0 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 Y 0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y 0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends ifx_node_zero
