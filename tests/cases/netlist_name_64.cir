* a port name of 64 characters, the limit
.subckt ifx_name_64 Y AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA VDD VSS
XP0 Y AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends ifx_name_64
