* Quadrature passive mixer, 25% phases, double-balanced
.subckt tical_mixer rfp rfn g0 g1 g2 g3 ip in qp qn vss

* Phase k joins rfp to ip, qp, in and qn in turn, and rfn to the opposite node of the same channel.
* The switches sit at the TIAs' 0.9 V input common mode with the bulk at vss, so their gates swing
* about vlo (vcm + 0.2 V) through the drivers' coupling capacitors. The rf side of each switch takes
* the two inner diffusion strips, because the rf nodes' capacitance is switched at 2.4 GHz and the
* baseband nodes already carry 5 pF.

* phase 0, I positive
xsw0_p rfp g0 ip vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; about 51 ohm at the top of the gate pulse at ss_hot, the loss that sets the conversion there
xsw0_n rfn g0 in vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; matches xsw0_p

* phase 1, Q positive
xsw1_p rfp g1 qp vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsw1_n rfn g1 qn vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* phase 2, I negative
xsw2_p rfp g2 in vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsw2_n rfn g2 ip vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* phase 3, Q negative
xsw3_p rfp g3 qn vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsw3_n rfn g3 qp vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* baseband capacitors, which shunt the switched current's LO harmonics
xcb_ip ip vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 ; 5 pF, the mixer source's capacitance at each TIA input
xcb_in in vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xcb_qp qp vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xcb_qn qn vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* Wire estimates, met2 0.5 um wide at about 85 aF/um. The switches stand in one row at about 5 um
* pitch, each baseband node's pair side by side next to its capacitor. A gate line joins its pair
* five pitches apart and taps in from the row's edge (about 40 um), and an rf line runs the row
* with a tap into each of its four drains (about 70 um).
cw_g0 g0 vss 4f
cw_g1 g1 vss 4f
cw_g2 g2 vss 4f
cw_g3 g3 vss 4f
cw_rfp rfp vss 6f
cw_rfn rfn vss 6f
.ends tical_mixer
