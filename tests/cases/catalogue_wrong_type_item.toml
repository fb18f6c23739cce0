# a diffusion pin given as a number

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "!A & B"
diffusion = [1]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
