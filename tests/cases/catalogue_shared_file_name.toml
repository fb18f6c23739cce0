# two entries whose sources share the file name einvn_1.cir

[ifx_einvn_1]
source = "cells/einvn_1.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"

[ifx_einvn_1_copy]
source = "tests/cases/copy/einvn_1.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"
