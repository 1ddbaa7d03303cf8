# synthetic test input for tests/test_datasheet.py: a few rows in the form of signoff/tical.limits.toml
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.9}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
params = {vcm = 0.9}

[[spec]]
name = "transimpedance"
figure = "ac.zt_db"
min = 64
max = 68
unit = "dBohm"
about = "differential transimpedance at 1 MHz"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 10
unit = "MHz"
about = "-3 dB bandwidth"

[[spec]]
name = "input_impedance"
figure = "ac.zin_ohm"
max = 200
unit = "ohm"
about = "differential input impedance magnitude at 20 MHz"

[[spec]]
name = "noise"
figure = "noise.in_pa"
max = 12
unit = "pA/rtHz"
about = "input-referred noise current at 1 MHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_dm_deg"
min = 55
unit = "deg"
about = "differential loop"

[[spec]]
name = "cm_phase_margin"
figure = "loop.pm_cm_deg"
min = 45
unit = "deg"
about = "common-mode loop"

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 9
unit = "mW"
about = "supply power"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 5
unit = "us"
about = "settling after the supply ramp"

[[spec]]
name = "model_agreement"
figure = "model.zt_error_db"
max = 1
unit = "dB"
about = "model against transistors"

[[spec]]
name = "im3"
figure = "model.im3_dbc"
max = -60
unit = "dBc"
about = "two-tone product from the model"
stretch = true
