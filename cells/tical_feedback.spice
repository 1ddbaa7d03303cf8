* Feedback networks with the gain step's switched legs
.subckt tical_feedback inp inn outp outn en1_b en2_b en3_b vdd vss

* Each leg is built from slices of a 939 ohm unit, with 1 pF across it and 357 um of pfet_01v8_lvt switch
* at the virtual-ground end: leg 1 is one slice, leg 2 two and leg 3 four, so that codes 1 to 3 halve the
* feedback resistance in turn. Rf carries no switch. With the bulk at vdd the switch's on-resistance rises
* with supply, to about 160 ohm a slice at sf, -40 C, 1.98 V, which in series with Rf would lift code 0
* over 68 dBohm; the legs take that spread into the steps instead. The unit is cut short of Rf by more than
* the switch's 40 ohm at tt, so that the step errors straddle zero over the crossings: steps of 5.62 dB at
* sf, -40 C, 1.98 V with low passives and 6.26 dB at fs, 85 C.
* The capacitor across each slice keeps the feedback factor's pole near its zero at code 3, where 5 pF of
* switch channel sits on each input.

* Rf and Cf
xrf_p outn inp vss sky130_fd_pr__res_high_po W=5.73 L=16.83 ; 1026 ohm, centres the code-0 transimpedance spread in its window
xcf_p outn inp sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 ; 8 pF, feedback pole near 20 MHz at code 0
xrf_n outp inn vss sky130_fd_pr__res_high_po W=5.73 L=16.83 ; matches xrf_p
xcf_n outp inn sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 ; matches xcf_p

* leg 1, one slice
xr1a_p outn l1p vss sky130_fd_pr__res_high_po W=5.73 L=15.29 ; unit, centres the step error between the slow-PMOS cold and the fast-PMOS hot crossings
xc1a_p outn l1p sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 ; 1 pF a slice, best code-3 margin (1.5 pF gives less)
xsw1_p inp en1_b l1p vdd sky130_fd_pr__pfet_01v8_lvt W=357.12 L=0.35 nf=36 ad=51.78 as=54.66 pd=367.56 ps=387.98 ; 40 ohm at tt, 72 at ss_cold, drain strips on the virtual ground
xr1a_n outp l1n vss sky130_fd_pr__res_high_po W=5.73 L=15.29 ; matches xr1a_p
xc1a_n outp l1n sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 ; matches xc1a_p
xsw1_n inn en1_b l1n vdd sky130_fd_pr__pfet_01v8_lvt W=357.12 L=0.35 nf=36 ad=51.78 as=54.66 pd=367.56 ps=387.98 ; matches xsw1_p

* leg 2, two slices
xr2a_p outn l2p vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xr2b_p outn l2p vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xc2a_p outn l2p sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xc2b_p outn l2p sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xsw2_p inp en2_b l2p vdd sky130_fd_pr__pfet_01v8_lvt W=714.24 L=0.35 nf=72 ad=103.57 as=106.44 pd=735.12 ps=755.54 ; two slices' switch
xr2a_n outp l2n vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xr2b_n outp l2n vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xc2a_n outp l2n sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xc2b_n outp l2n sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xsw2_n inn en2_b l2n vdd sky130_fd_pr__pfet_01v8_lvt W=714.24 L=0.35 nf=72 ad=103.57 as=106.44 pd=735.12 ps=755.54 ; matches xsw2_p

* leg 3, four slices
xr3a_p outn l3p vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xr3b_p outn l3p vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xr3c_p outn l3p vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xr3d_p outn l3p vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xc3a_p outn l3p sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xc3b_p outn l3p sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xc3c_p outn l3p sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xc3d_p outn l3p sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xsw3_p inp en3_b l3p vdd sky130_fd_pr__pfet_01v8_lvt W=1428.48 L=0.35 nf=144 ad=207.13 as=210.01 pd=1470.24 ps=1490.66 ; four slices' switch
xr3a_n outp l3n vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xr3b_n outp l3n vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xr3c_n outp l3n vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xr3d_n outp l3n vss sky130_fd_pr__res_high_po W=5.73 L=15.29
xc3a_n outp l3n sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xc3b_n outp l3n sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xc3c_n outp l3n sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xc3d_n outp l3n sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xsw3_n inn en3_b l3n vdd sky130_fd_pr__pfet_01v8_lvt W=1428.48 L=0.35 nf=144 ad=207.13 as=210.01 pd=1470.24 ps=1490.66 ; matches xsw3_p
.ends tical_feedback
