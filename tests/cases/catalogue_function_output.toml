# a function naming the output Y

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "!A & Y"
diffusion = ["A"]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
