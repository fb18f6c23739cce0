# Entries for netlist cases that are run through the synthesiser

[ifx_floating_gate_net]
source = "tests/cases/netlist_floating_gate_net.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"

[ifx_length_below_gat_a]
source = "tests/cases/netlist_length_below_gat_a.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"

[ifx_unread_through_input]
source = "tests/cases/netlist_unread_through_input.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"

[ifx_output_undriven]
source = "tests/cases/netlist_output_undriven.cir"
output = "Y"
function = "!A"
diffusion = []
inner = []
neighbour = "sg13g2_inv_1"

[ifx_two_lengths]
source = "tests/cases/netlist_two_lengths.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"

[ifx_width_at_maximum]
source = "tests/cases/netlist_width_at_maximum.cir"
output = "Z"
function = "!A"
three_state = "TE_B"
diffusion = []
inner = []
neighbour = "sg13g2_einvn_2"
