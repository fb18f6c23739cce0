* ifx_fsf1_1 without its swing restoration or input inverter: a test input of the swing bench
.subckt ifx_fsf1_1 Y A B VDD VSS
* GDI cell, x = A | !B
XP1 x B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 x B A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output inverter
XP3 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_fsf1_1
