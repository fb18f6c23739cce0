* case_gdimux_core: GDI multiplexer core with its restoring pair, mid = S ? A1 : A0
.subckt case_gdimux_core mid A0 A1 S VDD VSS
* select inverter
XP0 S_n S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 S_n S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* GDI cell, G = S, P = A0, N = A1
XP1 mid S A0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 mid S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* swing restoration
XN2 mid S_n A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 mid S_n A1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends case_gdimux_core
