# Cases for the synthesiser, pass-gate and static; they are test inputs, not library cells.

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

# Static gates, each with the kit's device widths of its neighbour at drive 1, so the widths compare.

[case_nand3]
source = "tests/cases/generator_nand3.cir"
output = "Y"
function = "!(A & B & C)"
diffusion = []
inner = []
neighbour = "sg13g2_nand3_1"

[case_a21oi]
source = "tests/cases/generator_a21oi.cir"
output = "Y"
function = "!((A1 & A2) | B1)"
diffusion = []
inner = []
neighbour = "sg13g2_a21oi_1"

[case_nor3]
source = "tests/cases/generator_nor3.cir"
output = "Y"
function = "!(A | B | C)"
diffusion = []
inner = []
neighbour = "sg13g2_nor3_1"

[case_o21ai]
source = "tests/cases/generator_o21ai.cir"
output = "Y"
function = "!((A1 | A2) & B1)"
diffusion = []
inner = []
neighbour = "sg13g2_o21ai_1"

[case_a22oi]
source = "tests/cases/generator_a22oi.cir"
output = "Y"
function = "!((A1 & A2) | (B1 & B2))"
diffusion = []
inner = []
neighbour = "sg13g2_a22oi_1"

[case_xor2]
source = "tests/cases/generator_xor2.cir"
output = "X"
function = "A ^ B"
diffusion = []
inner = []
neighbour = "sg13g2_xor2_1"

[case_nand2b]
source = "tests/cases/generator_nand2b.cir"
output = "Y"
function = "!(!A_N & B)"
diffusion = []
inner = []
neighbour = "sg13g2_nand2b_1"
