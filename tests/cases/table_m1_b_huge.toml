# Test case read by tests/test_cli.py: table_layout.toml with M1.b = 1e30.

grid = 0.005

[rule."Act.a"]
value = 0.15
unit = "um"
check = "width"
limit = "min"
layers = ["Activ"]
deck = "main"
file = "feol/5_5_activ.drc"
line = 30
description = "Min. Activ width : 0.15 µm"

[rule."Act.b"]
value = 0.21
unit = "um"
check = "space"
limit = "min"
layers = ["Activ"]
deck = "main"
file = "feol/5_5_activ.drc"
line = 37
description = "Min. Activ space or notch: 0.21 µm."

[rule."Act.c"]
value = 0.23
unit = "um"
check = "extension"
limit = "min"
layers = ["Activ"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2074
description = "Min. Activ drain/source extension = 0.23"

[rule."Act.d"]
value = 0.122
unit = "um2"
check = "area"
limit = "min"
layers = ["Activ"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2077
description = "Min. Activ area (µm²) = 0.122"

[rule."Cnt.a"]
value = 0.16
unit = "um"
check = "width"
limit = "exact"
layers = ["Cont"]
deck = "main"
file = "feol/5_14_cont.drc"
line = 33
description = "Min. and max. Cont width: 0.16 µm"

[rule."Cnt.b"]
value = 0.18
unit = "um"
check = "space"
limit = "min"
layers = ["Cont"]
deck = "main"
file = "feol/5_14_cont.drc"
line = 40
description = "Min. Cont space: 0.18 µm"

[rule."Cnt.c"]
value = 0.07
unit = "um"
check = "enclosure"
limit = "min"
layers = ["Activ", "Cont"]
deck = "main"
file = "feol/5_14_cont.drc"
line = 48
description = "Min. Activ enclosure of Cont is 0.07 um"

[rule."Cnt.d"]
value = 0.07
unit = "um"
check = "enclosure"
limit = "min"
layers = ["GatPoly", "Cont"]
deck = "main"
file = "feol/5_14_cont.drc"
line = 73
description = "Min. GatPoly enclosure of Cont is 0.07 um"

[rule."Cnt.e"]
value = 0.14
unit = "um"
check = "separation"
limit = "min"
layers = ["Cont", "GatPoly", "Activ"]
deck = "main"
file = "feol/5_14_cont.drc"
line = 80
description = "Min. Cont on GatPoly space to Activ is 0.14 um"

[rule."Cnt.f"]
value = 0.11
unit = "um"
check = "separation"
limit = "min"
layers = ["Cont", "Activ", "GatPoly"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2263
description = "Min. Cont on Activ space to GatPoly = 0.11"

[rule."Gat.a"]
value = 0.13
unit = "um"
check = "width"
limit = "min"
layers = ["GatPoly"]
deck = "main"
file = "feol/5_8_gatpoly.drc"
line = 30
description = "Min. GatPoly width: 0.13 µm"

[rule."Gat.b"]
value = 0.18
unit = "um"
check = "space"
limit = "min"
layers = ["GatPoly"]
deck = "main"
file = "feol/5_8_gatpoly.drc"
line = 37
description = "Min. GatPoly space or notch: 0.18 µm."

[rule."Gat.c"]
value = 0.18
unit = "um"
check = "extension"
limit = "min"
layers = ["GatPoly", "Activ"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2127
description = "Min. GatPoly extension over Activ (end cap) = 0.18"

[rule."Gat.d"]
value = 0.07
unit = "um"
check = "separation"
limit = "min"
layers = ["GatPoly", "Activ"]
deck = "main"
file = "feol/5_8_gatpoly.drc"
line = 44
description = "Min. GatPoly space to Activ: 0.07 µm."

[rule."Gat.e"]
value = 0.09
unit = "um2"
check = "area"
limit = "min"
layers = ["GatPoly"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2131
description = "Min. GatPoly area (µm²) = 0.09"

[rule."M1.a"]
value = 0.16
unit = "um"
check = "width"
limit = "min"
layers = ["Metal1"]
deck = "main"
file = "beol/5_16_metal1.drc"
line = 30
description = "Min. Metal1 width: 0.16 μm."

[rule."M1.b"]
value = 1e30
unit = "um"
check = "space"
limit = "min"
layers = ["Metal1"]
deck = "main"
file = "beol/5_16_metal1.drc"
line = 37
description = "Min. Metal1 space or notch: 0.18μm."

[rule."M1.c"]
value = 0.0
unit = "um"
check = "enclosure"
limit = "min"
layers = ["Metal1", "Cont"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2316
description = "Min. Metal1 enclosure of Cont = 0.00"

[rule."M1.c1"]
value = 0.05
unit = "um"
check = "enclosure"
limit = "min"
layers = ["Metal1", "Cont"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2322
description = "Min. Metal1 endcap enclosure of Cont (For contacts at Metal1 corners at least one side must be treated as an endcap and for the other sides rule M1.c can be applied.) = 0.05"

[rule."M1.d"]
value = 0.09
unit = "um2"
check = "area"
limit = "min"
layers = ["Metal1"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2325
description = "Min. Metal1 area (µm²) = 0.09"

[rule."M1.e"]
value = 0.22
unit = "um"
check = "space"
limit = "min"
layers = ["Metal1"]
deck = "main"
file = "beol/5_16_metal1.drc"
line = 46
description = "Min. space of Metal1 lines if, at least one line is wider than #{m1_e_width} µm and the parallel run is more than 1.0 µm is 0.22 um"

[rule."M1.e_w"]
value = 0.3
unit = "um"
check = "other"
limit = ""
layers = ["Metal1"]
deck = "main"
file = "beol/5_16_metal1.drc"
line = 47
parameter_of = "M1.e"
description = "Min. space of Metal1 lines if, at least one line is wider than #{m1_e_width} µm and the parallel run is more than 1.0 µm is 0.22 um"

[rule."M2.c"]
value = 0.005
unit = "um"
check = "enclosure"
limit = "min"
layers = ["Metal2", "Via1"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2329
description = "Min. Metal2 enclosure of Via1 = 0.005"

[rule."M2.c1"]
value = 0.05
unit = "um"
check = "enclosure"
limit = "min"
layers = ["Metal2", "Via1"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2335
description = "Min. Metal2 endcap enclosure of Via1 (For vias at Metal2 corners at least one side must be treated as an endcap and for the other sides rule M2.c can be applied.) = 0.05"

[rule."M2.d"]
value = 0.144
unit = "um2"
check = "area"
limit = "min"
layers = ["Metal2"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2338
description = "Min. Metal2 area (µm²) = 0.144"

[rule."Mn.a"]
value = 0.2
unit = "um"
check = "width"
limit = "min"
layers = ["Metaln"]
deck = "main"
file = "beol/5_17_metaln.drc"
line = 39
reported_as = "M#{met_no}.a"
description = "Min. Metal#{met_no} width: 0.2 μm."

[rule."Mn.b"]
value = 0.21
unit = "um"
check = "space"
limit = "min"
layers = ["Metaln"]
deck = "main"
file = "beol/5_17_metaln.drc"
line = 46
reported_as = "M#{met_no}.b"
description = "Min. Metal#{met_no} space or notch: 0.21 μm."

[rule."V1.a"]
value = 0.19
unit = "um"
check = "width"
limit = "exact"
layers = ["Via1"]
deck = "main"
file = "beol/5_19_via1.drc"
line = 32
description = "Min. and max. Via1 width: 0.19 µm"

[rule."V1.b"]
value = 0.22
unit = "um"
check = "space"
limit = "min"
layers = ["Via1"]
deck = "main"
file = "beol/5_19_via1.drc"
line = 45
description = "Min. Via1 space: 0.22 µm"

[rule."V1.c"]
value = 0.01
unit = "um"
check = "enclosure"
limit = "min"
layers = ["Metal1", "Via1"]
deck = "main"
file = "beol/5_19_via1.drc"
line = 53
description = "Min. Metal1 enclosure of Via1 is 0.01 um"

[rule."V1.c1"]
value = 0.05
unit = "um"
check = "enclosure"
limit = "min"
layers = ["Metal1", "Via1"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2457
description = "Min. Metal1 endcap enclosure of Via1 (For Via1 at Metal1 corners at least one side must be treated as an endcap and for the other sides rule V1.c can be applied.) = 0.05"

[rule."grid"]
value = 0.005
unit = "um"
check = "other"
limit = "exact"
layers = []
deck = "main"
file = "geometry/3_1_offgrid.drc"
line = 36
description = "Drawing grid of every shape (sg13g2_tech_default.json key grid)"

[rule."pSD.c"]
value = 0.18
unit = "um"
check = "enclosure"
limit = "min"
layers = ["pSD", "Activ", "NWell"]
deck = "maximal"
file = "sg13g2_maximal.drc"
line = 2162
description = "Min. pSD enclosure of P+Activ in NWell = 0.18"
