* case_folded_output: inverter too wide for one finger in either band, Y = !A
.subckt case_folded_output Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
.ends case_folded_output
