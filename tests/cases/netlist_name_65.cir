* a port name of 65 characters, one past the limit
.subckt ifx_name_65 Y AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA VDD VSS
XP0 Y AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends ifx_name_65
