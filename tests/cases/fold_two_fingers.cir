* fold_two_fingers: an inverter whose PMOS is twice the 1.12 um band, Y = !A
.subckt fold_two_fingers Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends fold_two_fingers
