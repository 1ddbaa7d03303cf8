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

[[spec]]
name = "gain_step"
figure = "step.step_error_db"
max = 0.5
unit = "dB"
about = "largest error of the 6 dB steps"

[[spec]]
name = "bandwidth_codes"
figure = "ac.bw_mhz"
min = 10
unit = "MHz"
about = "-3 dB bandwidth at codes 1 to 3"
at = {code = [1, 2, 3]}

[[spec]]
name = "input_impedance_codes"
figure = "ac.zin_ohm"
max = 200
unit = "ohm"
about = "input impedance at codes 1 to 3"
at = {code = [1, 2, 3]}

[[spec]]
name = "phase_margin_codes"
figure = "loop.pm_dm_deg"
min = 55
unit = "deg"
about = "differential loop at codes 1 to 3"
at = {code = [1, 2, 3]}

[[spec]]
name = "cm_phase_margin_codes"
figure = "loop.pm_cm_deg"
min = 45
unit = "deg"
about = "common-mode loop at codes 1 to 3"
at = {code = [1, 2, 3]}

[[spec]]
name = "fullscale_hd3"
figure = "fullscale.hd3_dbc"
max = -40
unit = "dBc"
about = "third harmonic at full scale"
at = {code = [0, 1, 2, 3]}

# receiver rows, run at the two corners of the gate plot
[[spec]]
name = "rx_conversion"
figure = "rx.conversion_db"
min = 55.5
max = 61.5
unit = "dBohm"
about = "RF differential current at LO + 10 MHz to baseband differential output"
corners = ["tt", "ss_cold"]
reason = "the corners of the gate plot"

[[spec]]
name = "rx_iq_phase"
figure = "rx.iq_phase_deg"
min = 89
max = 91
unit = "deg"
about = "phase of Q against I at the 10 MHz tone"
corners = ["tt", "ss_cold"]
reason = "the corners of the gate plot"

[[spec]]
name = "rx_on_time"
figure = "rx.on_time_pct"
min = 20
max = 27
unit = "%"
about = "share of the LO period that a switch gate spends above vcm + 0.6 V"
corners = ["tt", "ss_cold"]
reason = "the corners of the gate plot"

[[spec]]
name = "rx_noise_estimate"
figure = "rx_noise.in_rf_estimate_pa"
unit = "pA/rtHz"
about = "estimate of the input-referred noise current at the RF port at 1 MHz"
stretch = true
corners = ["tt", "ss_cold"]
reason = "the corners of the gate plot"

# modes, at the corners of the gate plot
[[spec]]
name = "off_current"
figure = "off.current_ua"
max = 1
unit = "uA"
about = "supply current beyond the reference with en low"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "wakeup"
figure = "wakeup.settle_us"
max = 1
unit = "us"
about = "settling after en rises"
corners = ["tt", "ss_cold"]
reason = "the corners of the gate plot"

[[spec]]
name = "rx_startup_oxide"
figure = "rx_startup.oxide_v"
max = 1.98
unit = "V"
about = "largest oxide voltage of the switches at power-up"
corners = ["tt", "ss_cold"]
reason = "the corners of the gate plot"
