# A is a port of ifx_fsf1_1, not an inner node

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "!A & B"
diffusion = ["A"]
inner = ["x", "A"]
neighbour = "sg13g2_nor2b_1"
