* TICAL transimpedance amplifier, top level
.subckt tical inp inn outp outn vcm iref vdd vss
xcore inp inn outp outn vcm cm cm vbn vbcn vbp vbn2 vdd vss tical_core
xfb inp inn outp outn vss tical_feedback
xbias iref vcm vbn vbcn vbp vbn2 vdd vss tical_bias

* cmo to cmc link, joined outside the drawn core; the loop bench carries the same estimate
cw_link_cmo cm vss 5f
cw_link_cmc cm vss 5f
.ends tical
