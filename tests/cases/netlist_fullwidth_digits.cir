* a width in fullwidth digits
.subckt ifx_fullwidth Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=１.１２u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends ifx_fullwidth
