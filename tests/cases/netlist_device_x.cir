* a device named by the type letter alone
.subckt ifx_device_x Y A VDD VSS
X Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends ifx_device_x
