* every accepted spelling: suffix case, exponents, continuations, ignored area parameters
.SUBCKT spellings Y A
+ VDD VSS
XP0 Y A VDD VDD SG13_LV_PMOS W = 1.12U L=130n ng=2 m=1
+ ad=0.2p as=0.2p pd=1.8u ps=1.8u
XN0 Y A VSS VSS sg13_lv_nmos w=8.4e-7 l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=840.00N l=1.3e-1u
+ m=2
.ENDS
.end
