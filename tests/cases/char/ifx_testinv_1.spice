* ifx_testinv_1, a hand-made inverter for the characterisation tests
.subckt ifx_testinv_1 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Cw0 Y VSS 1f
.ends ifx_testinv_1
