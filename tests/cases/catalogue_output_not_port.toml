# TE is an inner net of ifx_einvn_1, not its output

[ifx_einvn_1]
source = "cells/einvn_1.cir"
output = "TE"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"
