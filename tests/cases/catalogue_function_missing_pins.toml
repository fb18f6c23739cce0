# a function naming R and Q, which ifx_fsf1_1 does not have

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "R & !A | Q"
diffusion = ["A"]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
