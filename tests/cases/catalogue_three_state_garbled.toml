# a three-state condition that does not parse

[ifx_einvn_1]
source = "cells/einvn_1.cir"
output = "Z"
function = "!A"
three_state = "TE_B)"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"
