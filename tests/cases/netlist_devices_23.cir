* Written by inverter_chain() in tests/test_netlist.py: 11 inverters from A to Y and a second NMOS on the last, 23 devices
.subckt ifx_chain_23 Y A VDD VSS
XP0 n0 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 n0 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP1 n1 n0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 n1 n0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP4 n4 n3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN4 n4 n3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP5 n5 n4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN5 n5 n4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP6 n6 n5 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN6 n6 n5 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP7 n7 n6 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN7 n7 n6 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP8 n8 n7 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN8 n8 n7 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP9 n9 n8 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN9 n9 n8 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP10 Y n9 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN10 Y n9 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XN11 Y n9 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends ifx_chain_23
