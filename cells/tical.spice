* TICAL transimpedance amplifier, top level
.subckt tical inp inn outp outn vcm iref att0 att1 en vdd vss
xcore inp inn outp outn vcm cm cm vbn vbcn vbp vbn2 en2 en2_b vdd vss tical_core
xfb inp inn outp outn en1_b en2_b en3_b vdd vss tical_feedback
xbias iref vcm en vbn vbcn vbp vbn2 vdd vss tical_bias
xgain att0 att1 en1_b en2_b en3_b en3 en2 vdd vss tical_gain
xsink outp outn vbn2 en3 en vdd vss tical_sink

* cmo to cmc link, joined outside the drawn core; the loop bench carries the same estimate
cw_link_cmo cm vss 5f
cw_link_cmc cm vss 5f
.ends tical
