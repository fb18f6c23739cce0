# Pass-gate cases for the synthesiser; they are test inputs, not library cells.

[case_tg_pair]
source = "tests/cases/generator_tg_pair.cir"
output = "Y"
function = "(!S & A0) | (S & A1)"
diffusion = ["A0", "A1"]
inner = []
neighbour = "sg13g2_mux2_1"

[case_gdimux_core]
source = "tests/cases/generator_gdimux_core.cir"
output = "mid"
function = "(!S & A0) | (S & A1)"
diffusion = ["A0", "A1"]
inner = []
neighbour = "sg13g2_mux2_1"

[case_folded_output]
source = "tests/cases/generator_folded_output.cir"
output = "Y"
function = "!A"
diffusion = []
inner = []
neighbour = "sg13g2_inv_2"
