* fold_widest: the widest devices the committed row template holds, 16 fingers of each band
.subckt fold_widest Y A VDD VSS
* 16 fingers of the 1.135u PMOS band
XP0 Y A VDD VDD sg13_lv_pmos w=18.16u l=0.13u ng=1 m=1
* 16 fingers of the 0.76u NMOS band
XN0 Y A VSS VSS sg13_lv_nmos w=12.16u l=0.13u ng=1 m=1
.ends fold_widest
