* slow_1p08V_125C with models of a kit that is not installed
.lib nokit/models/cornerMOSlv.lib mos_ss
.temp 125
