* a length scaled by the Kelvin sign, which folds to k
.subckt ifx_kelvin Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=1.3e-10K
.ends ifx_kelvin
