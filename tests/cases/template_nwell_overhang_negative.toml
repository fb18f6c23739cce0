# Test case read by tests/test_template.py: the committed row template with nwell.x_overhang = -0.005. Lengths are in um.
kit = "ihp-sg13g2"
gds = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
lef = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
cells = ["sg13g2_inv_1", "sg13g2_nor2b_1", "sg13g2_mux2_1", "sg13g2_einvn_2"]
site = "CoreSite"
site_width = 0.48
height = 3.78

[rail]
width = 0.44
vss_y = [-0.22, 0.22]
vdd_y = [3.56, 4.0]
x_overhang = 0.0

[tie]
substrate_y = [-0.15, 0.15]
nwell_y = [3.63, 3.93]
x_overhang = 0.0
contact_size = 0.16
contact_pitch = 0.48
contact_offset = 0.24
substrate_contact_y = 0.0
nwell_contact_y = 3.78

[nwell]
y = [1.75, 4.17]
x_overhang = -0.005

[psd]
pmos_y = [1.76, 3.6]
pmos_x_overhang = 0.07
tie_y = [-0.18, 0.18]
tie_x_overhang = 0.07

[band]
nmos = [0.57, 1.33]
pmos = [2.06, 3.195]

[band.cells]
sg13g2_inv_1 = { nmos = [0.59, 1.33], pmos = [2.075, 3.195] }
sg13g2_nor2b_1 = { nmos = [0.59, 1.33], pmos = [2.06, 3.18] }
sg13g2_mux2_1 = { nmos = [0.59, 1.33], pmos = [2.06, 3.18] }
sg13g2_einvn_2 = { nmos = [0.57, 1.31], pmos = [2.06, 3.18] }
