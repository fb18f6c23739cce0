# TE_B of ifx_einvn_1 drives gates only

[ifx_einvn_1]
source = "cells/einvn_1.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = ["TE_B"]
inner = []
neighbour = "sg13g2_einvn_2"
