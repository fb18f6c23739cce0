* XP0 in two fingers, which fold names XP0.0 and XP0.1, beside a device named XP0.1
.subckt ifx_finger_clash Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XP0.1 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ifx_finger_clash
