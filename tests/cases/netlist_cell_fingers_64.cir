* two inverters of 16 fingers a device: 64 fingers, the limit
.subckt ifx_fingers Y A VDD VSS
XP0 n0 A VDD VDD sg13_lv_pmos w=13.44u l=0.13u ng=16
XN0 n0 A VSS VSS sg13_lv_nmos w=8.8u l=0.13u ng=16
XP1 Y n0 VDD VDD sg13_lv_pmos w=13.44u l=0.13u ng=16
XN1 Y n0 VSS VSS sg13_lv_nmos w=8.8u l=0.13u ng=16
.ends ifx_fingers
