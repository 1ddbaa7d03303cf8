* hand-written: the ac bench deck as signoff writes it once tical_core is drawn, models and the aggressor left out
.subckt tical inp inn outp outn vcm iref vdd vss
xcore inp inn outp outn vcm cm cm vbn vbcn vbp vbn2 vdd vss tical_core
xfb inp inn outp outn vss tical_feedback
xbias iref vcm vbn vbcn vbp vbn2 vdd vss tical_bias
.ends tical
.subckt tical_feedback inp inn outp outn vss
xrf_p outn inp vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xrf_n outp inn vss sky130_fd_pr__res_high_po w=1.41 l=3.13
.ends tical_feedback
vsupply supply 0 dc {vdd}
imixer mixn mixp dc 0 ac 1
xdut inp inn outp outn vcm iref vdd_tia vss_chip tical
.control
op
set altshow
show m : vds vdsat > devices.txt
.endc
.end
