* ifx_fsf2_1: FS-GDI F2, Y = !A | B, with A on diffusion
.subckt ifx_fsf2_1 Y A B VDD VSS
* input inverter
XP0 B_n B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 B_n B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* GDI cell, x = A & !B
XP1 x B A VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 x B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* swing restoration
XN2 x B_n A VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* output inverter
XP3 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_fsf2_1
