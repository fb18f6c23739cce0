* an inverter with a third device whose drain and source are both Y
.subckt ifx_self_loop Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XN1 Y A Y VSS sg13_lv_nmos w=0.55u l=0.13u
.ends ifx_self_loop
