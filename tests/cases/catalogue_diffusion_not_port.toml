# x is an inner node of ifx_fsf1_1, so it cannot be a diffusion pin

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "!A & B"
diffusion = ["A", "x"]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
