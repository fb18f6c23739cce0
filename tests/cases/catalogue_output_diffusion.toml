# the diffusion input A named as the output of ifx_fsf1_1

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "A"
function = "!A & B"
diffusion = ["A"]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
