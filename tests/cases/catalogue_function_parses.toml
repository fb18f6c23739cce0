# the function of ifx_fsf1_1 written with every operator that Liberty allows, which must parse and pass

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "(A' B) + (0 * !1) | (A ^ A)"
diffusion = ["A"]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
