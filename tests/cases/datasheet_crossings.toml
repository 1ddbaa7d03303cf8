# synthetic test input for tests/test_datasheet.py: crossing corners in the form of benches/crossings.toml

[[corner]]
name = "fs_cold_high"
process = "fs"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {vcm = 0.9}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
params = {vcm = 0.9}
