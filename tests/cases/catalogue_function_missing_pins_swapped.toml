# the pins of catalogue_function_missing_pins in the other order

[ifx_fsf1_1]
source = "cells/fsf1_1.cir"
output = "Y"
function = "Q & !A | R"
diffusion = ["A"]
inner = ["x"]
neighbour = "sg13g2_nor2b_1"
