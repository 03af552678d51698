# Crossings test case: two corners, two benches
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_low_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_1v71_cold"
process = "sf"
vdd = 1.71
temp = -40

[[corner]]
name = "sf_1v89_hot"
process = "sf"
vdd = 1.89
temp = 85

[[corner]]
name = "fs_1v89_hot"
process = "fs"
vdd = 1.89
temp = 85

[[spec]]
name = "conversion_gain.ss_low_hot"
figure = "rf_gain.cg_db"
min = 3
unit = "dB"
corners = ["ss_low_hot"]

[[spec]]
name = "aux_sweep_load_margin.ss_low_hot"
figure = "rf_gain.aux_load_margin_v"
min = 0.1
unit = "V"
corners = ["ss_low_hot"]

[[spec]]
name = "lo_startup.sf_1v71_cold"
figure = "startup.swing_ratio"
min = 0.9
corners = ["sf_1v71_cold"]

[[spec]]
name = "lo_startup.fs_1v89_hot"
figure = "startup.swing_ratio"
min = 0.9
corners = ["fs_1v89_hot"]

[[spec]]
name = "lo_startup.sf_1v89_hot"
figure = "startup.swing_ratio"
min = 0.9
corners = ["sf_1v89_hot"]
