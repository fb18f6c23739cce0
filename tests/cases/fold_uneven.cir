* fold_uneven: widths that the least finger count does not split on the 5 nm grid
.subckt fold_uneven Y A VDD VSS
* 2.5u needs 3 fingers of a 1.135u band, 3 gives 833.3 nm, and 4 give 625 nm
XP0 Y A VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
* 2.33u is 466 grid steps, 2 times 233, so no count from 3 to 16 splits it
XP1 Y A VDD VDD sg13_lv_pmos w=2.33u l=0.13u ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends fold_uneven
