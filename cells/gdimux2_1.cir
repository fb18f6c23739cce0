* ifx_gdimux2_1: GDI multiplexer, X = S ? A1 : A0, with A0 and A1 on diffusion
* The inner node is xg: SPICE names ignore case, so x would be the output X.
.subckt ifx_gdimux2_1 X A0 A1 S VDD VSS
* select inverter
XP0 S_n S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 S_n S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* GDI cell, xg = S ? A1 : A0
XP1 xg S A0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 xg S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* swing restoration pair
XN2 xg S_n A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 xg S_n A1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* two output inverters
XP3 x_n xg VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN3 x_n xg VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP4 X x_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN4 X x_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_gdimux2_1
