# pull_up lies between the two stacked PMOS of ifx_einvn_1 and has no contacted junction

[ifx_einvn_1]
source = "cells/einvn_1.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = ["pull_up"]
neighbour = "sg13g2_einvn_2"
