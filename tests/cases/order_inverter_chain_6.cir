* Written by inverter_chain() in tests/test_netlist.py: 6 inverters from A to Y, 12 devices
.subckt ifx_chain_12 Y A VDD VSS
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
XP5 Y n4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN5 Y n4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends ifx_chain_12
