* zero width on a continuation line
.subckt zero_width Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos
+ w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos
* width follows
+ w=0 l=0.13u
.ends zero_width
