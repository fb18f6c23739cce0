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
