# ifx_fsf1_1 has no net x_n

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "!A & B"
diffusion = ["A"]
inner = ["x_n"]
neighbour = "sg13g2_nor2b_1"
