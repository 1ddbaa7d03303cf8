* Feedback networks, Rf in parallel with Cf on each side
.subckt tical_feedback inp inn outp outn vss

xrf_p outn inp vss sky130_fd_pr__res_high_po W=1.41 L=3.25 ; 1.03 kohm, centres the transimpedance spread of 64.6 to 67.4 dBohm in its window
xcf_p outn inp sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 ; 8 pF, feedback pole near 20 MHz
xrf_n outp inn vss sky130_fd_pr__res_high_po W=1.41 L=3.25 ; matches xrf_p
xcf_n outp inn sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 ; matches xcf_p

* estimated wire loads, to be dropped once the block is drawn
cw_inp inp vss 20f
cw_inn inn vss 20f
.ends tical_feedback
