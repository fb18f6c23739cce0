# a three-state condition on EN, which ifx_einvn_1 does not have

[ifx_einvn_1]
source = "cells/einvn_1.cir"
output = "Z"
function = "!A"
three_state = "EN"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"
