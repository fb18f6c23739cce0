* an inverter and a PMOS from VDD straight to VSS
.subckt ifx_supply_short Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 VSS A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends ifx_supply_short
