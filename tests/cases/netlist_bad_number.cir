.subckt bad_number Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.5.5u l=0.13u
.ends bad_number
