* Test case read by tests/test_split.py: two parallel pass pairs whose columns are both split, TE_B over TE,
* side by side with one diffusion between them.
.subckt split_side_by_side P1 P2 N1 N2 TE_B TE VDD VSS
XPA P2 TE_B P1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB P1 TE_B P2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNA N2 TE N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB N1 TE N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends split_side_by_side
