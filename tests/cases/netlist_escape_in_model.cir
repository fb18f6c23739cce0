* a terminal escape sequence in a model name
.subckt ifx_escape Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos[31m w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends ifx_escape
