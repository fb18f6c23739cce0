* case_tg_pair: transmission-gate 2:1 multiplexer, Y = S ? A1 : A0
.subckt case_tg_pair Y A0 A1 S VDD VSS
* select inverter
XP0 S_n S VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN0 S_n S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* A0 gate, on while S is low
XP1 Y S A0 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN1 Y S_n A0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* A1 gate, on while S is high
XP2 Y S_n A1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN2 Y S A1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends case_tg_pair
