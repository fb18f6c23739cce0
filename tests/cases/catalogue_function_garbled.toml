# a function that does not parse

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "A &&& )( ~~"
diffusion = ["A"]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
