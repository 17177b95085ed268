include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "light_load_vout"
figure = "load_reg.vout_0p1ma_v"
min = 2.45
max = 2.55
unit = "V"
about = "VOUT at 0.1 mA"
at = { temp = [-40, 125] }
