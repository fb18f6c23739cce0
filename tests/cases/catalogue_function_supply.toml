# a function naming the supply VDD

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "!A & B & VDD"
diffusion = ["A"]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
