* an inverter written from its output to its input, with a diode-connected NMOS: port Y reaches only the gate of XP0
.subckt ifx_output_undriven Y A VDD VSS
XP0 A Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_output_undriven
