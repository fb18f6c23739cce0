# a three-state condition on the output Z

[ifx_einvn_1]
source = "cells/einvn_1.cir"
output = "Z"
function = "!A"
three_state = "Z"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"
