* a pseudo-NMOS inverter: the PMOS gate is tied to VSS
.subckt ifx_gate_on_supply Y A VDD VSS
XP0 Y VSS VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ifx_gate_on_supply
