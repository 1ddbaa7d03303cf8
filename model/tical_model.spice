* TICAL with the op-amp, its CMFB and bias as the Verilog-A model
.subckt tical_model inp inn outp outn vcm iref vdd vss
namp inp inn outp outn vcm vdd vss tical_amp_fitted
xfb inp inn outp outn vss tical_feedback

* the model draws no reference current, so this holds iref near the bias diode's voltage
riref iref vss 25k
.ends tical_model
