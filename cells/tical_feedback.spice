* Feedback networks with the gain step's switched legs
.subckt tical_feedback inp inn outp outn en1_b en2_b en3_b vdd vss

* Every branch is built from one slice: a 966 ohm res_high_po unit and a 238 um pfet_01v8_lvt switch
* at the virtual-ground end. Rf is one slice with its switch held on, and legs 1, 2 and 3 are one,
* two and four slices, so that every branch has the same on-resistance to resistance ratio and the
* 6 dB steps do not move with the switches' spread. A PMOS with its gate at vss has VSG 0.9 V at any
* supply, which keeps the unit switch within 57 to 123 ohm over the corners, where an NMOS gated
* from vdd ranges over 100 times that.

* Cf
xcf_p outn inp sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 ; 8 pF, feedback pole near 20 MHz at code 0
xcf_n outp inn sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 ; matches xcf_p

* Rf, switch held on
xrf_p outn rfp vss sky130_fd_pr__res_high_po W=5.73 L=15.77 ; 966 ohm unit, with the switch's 60 ohm at tt the 1026 ohm that centres the code-0 transimpedance window
xswf_p inp vss rfp vdd sky130_fd_pr__pfet_01v8_lvt W=238.08 L=0.35 nf=24 ad=34.52 as=37.4 pd=245.04 ps=265.46 ; unit switch, 103 ohm at ss_cold (10% of the slice), drain strips on the virtual ground
xrf_n outp rfn vss sky130_fd_pr__res_high_po W=5.73 L=15.77 ; matches xrf_p
xswf_n inn vss rfn vdd sky130_fd_pr__pfet_01v8_lvt W=238.08 L=0.35 nf=24 ad=34.52 as=37.4 pd=245.04 ps=265.46 ; matches xswf_p

* leg 1, one slice
xr1_p outn l1p vss sky130_fd_pr__res_high_po W=5.73 L=15.77 ; one unit
xsw1_p inp en1_b l1p vdd sky130_fd_pr__pfet_01v8_lvt W=238.08 L=0.35 nf=24 ad=34.52 as=37.4 pd=245.04 ps=265.46 ; one unit switch
xr1_n outp l1n vss sky130_fd_pr__res_high_po W=5.73 L=15.77 ; matches xr1_p
xsw1_n inn en1_b l1n vdd sky130_fd_pr__pfet_01v8_lvt W=238.08 L=0.35 nf=24 ad=34.52 as=37.4 pd=245.04 ps=265.46 ; matches xsw1_p

* leg 2, two slices
xr2a_p outn l2p vss sky130_fd_pr__res_high_po W=5.73 L=15.77 ; two units in parallel
xr2b_p outn l2p vss sky130_fd_pr__res_high_po W=5.73 L=15.77
xsw2_p inp en2_b l2p vdd sky130_fd_pr__pfet_01v8_lvt W=476.16 L=0.35 nf=48 ad=69.04 as=71.92 pd=490.08 ps=510.5 ; two unit switches
xr2a_n outp l2n vss sky130_fd_pr__res_high_po W=5.73 L=15.77 ; matches xr2a_p
xr2b_n outp l2n vss sky130_fd_pr__res_high_po W=5.73 L=15.77
xsw2_n inn en2_b l2n vdd sky130_fd_pr__pfet_01v8_lvt W=476.16 L=0.35 nf=48 ad=69.04 as=71.92 pd=490.08 ps=510.5 ; matches xsw2_p

* leg 3, four slices
xr3a_p outn l3p vss sky130_fd_pr__res_high_po W=5.73 L=15.77 ; four units in parallel
xr3b_p outn l3p vss sky130_fd_pr__res_high_po W=5.73 L=15.77
xr3c_p outn l3p vss sky130_fd_pr__res_high_po W=5.73 L=15.77
xr3d_p outn l3p vss sky130_fd_pr__res_high_po W=5.73 L=15.77
xsw3_p inp en3_b l3p vdd sky130_fd_pr__pfet_01v8_lvt W=952.32 L=0.35 nf=96 ad=138.09 as=140.96 pd=980.16 ps=1000.58 ; four unit switches
xr3a_n outp l3n vss sky130_fd_pr__res_high_po W=5.73 L=15.77 ; matches xr3a_p
xr3b_n outp l3n vss sky130_fd_pr__res_high_po W=5.73 L=15.77
xr3c_n outp l3n vss sky130_fd_pr__res_high_po W=5.73 L=15.77
xr3d_n outp l3n vss sky130_fd_pr__res_high_po W=5.73 L=15.77
xsw3_n inn en3_b l3n vdd sky130_fd_pr__pfet_01v8_lvt W=952.32 L=0.35 nf=96 ad=138.09 as=140.96 pd=980.16 ps=1000.58 ; matches xsw3_p
.ends tical_feedback
