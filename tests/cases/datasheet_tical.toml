# synthetic test input for tests/test_datasheet.py: a configuration in the form of signoff/tical.toml
include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["tical_core", "tical_bias", "tical_feedback"]

[[spec]]
name = "cm_error_supply"
figure = "ac.cm_error_mv"
max = 10
unit = "mV"
about = "output common mode at both ends of the supply"
corners = ["tt"]
at = {vdd = [1.62, 1.98]}
reason = "typical only"

[[spec]]
name = "supply_rejection"
figure = "psr.psrr_db"
min = 45
unit = "dB"
about = "supply rejection, worst of the mismatch run"
samples = 2
corners = ["tt"]
reason = "typical only"
