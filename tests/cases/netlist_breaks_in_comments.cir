* comments holding a form feed and a line separator  that do not end their lines
* second comment
.subckt ifx_breaks Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_hv_nmos w=0.55u l=0.13u
.ends ifx_breaks
