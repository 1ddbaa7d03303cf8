* TICAL with the op-amp, its CMFB and bias as the Verilog-A model
.subckt tical_model inp inn outp outn vcm iref att0 att1 en vdd vss
namp inp inn outp outn vcm vdd vss tical_amp_fitted
xfb inp inn outp outn en1_b en2_b en3_b vdd vss tical_feedback
xgain att0 att1 en1_b en2_b en3_b en3 en2 vdd vss tical_gain

* the model draws no reference current, so this holds iref near the bias diode's voltage
riref iref vss 25k
.ends tical_model
