# VDD named as the output of ifx_einvn_1

[ifx_einvn_1]
source = "cells/einvn_1.cir"
output = "VDD"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"
