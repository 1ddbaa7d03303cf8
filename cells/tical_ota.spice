* Two-stage Miller op-amp
.subckt tical_ota inp inn outp outn cmc vbn vbcn vbp vbn2 cc cc_b vdd vss

* stage 1
xpair inp inn dp dn tail vbcn vss tical_pair
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 W=285 L=1 nf=57 ad=41.33 as=42.05 pd=301.6 ps=306.9 ; 28.5 reference units, 570 uA for gm1 near 4 mS
xload_p dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=570 L=1 nf=48 ad=82.65 as=86.09 pd=583.9 ps=608.3 ; 19 times the vbp diode, 380 uA, VDSAT near 0.19 V hot, well under the drivers' VSG, long for low flicker noise
xload_n dn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=570 L=1 nf=48 ad=82.65 as=86.09 pd=583.9 ps=608.3 ; matches xload_p
xsink_p kp cmc vss vss sky130_fd_pr__nfet_01v8_lvt W=11.2 L=0.35 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 ; four times the cmo diode, about 95 uA at balance and over 500 uA at start-up, lvt for low flicker noise
xsink_n kn cmc vss vss sky130_fd_pr__nfet_01v8_lvt W=11.2 L=0.35 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 ; matches xsink_p
xsink_cas_p dp vbcn kp vss sky130_fd_pr__nfet_01v8_lvt W=11.2 L=0.15 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 ; holds the sink at the cmo diode's VDS, so that DIBL does not move the sink current with the stage-1 output level
xsink_cas_n dn vbcn kn vss sky130_fd_pr__nfet_01v8_lvt W=11.2 L=0.15 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 ; matches xsink_cas_p

* stage 2
xdrv_p outp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 ; 1.5 mA at 8.3 uA/um, so that VSG is 0.42 V at fs_hot, 0.2 V clear of the loads' VDSAT, and 0.82 V at ss_cold, where the input stack still keeps 150 mV
xdrv_n outn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 ; matches xdrv_p
xsrc_p outp vbn2 vss vss sky130_fd_pr__nfet_01v8 W=123 L=0.5 nf=15 ad=18.55 as=19.02 pd=136.9 ps=140.5 ; 61.5 times the vbn2 diode, 1.5 mA for the output pole of both loops
xsrc_n outn vbn2 vss vss sky130_fd_pr__nfet_01v8 W=123 L=0.5 nf=15 ad=18.55 as=19.02 pd=136.9 ps=140.5 ; matches xsrc_p

* Miller compensation
xrz_p dp zp vss sky130_fd_pr__res_high_po W=5.73 L=8 ; about 500 ohm, left-half-plane zero near 200 MHz for phase in both loops
xrz_n dn zn vss sky130_fd_pr__res_high_po W=5.73 L=8 ; matches xrz_p
xcc_p zp outp sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 ; 1.6 pF, GBW near 400 MHz with gm1 4 mS
xcc_n zn outn sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 ; matches xcc_p

* Miller capacitance switched in at codes 2 and 3
* The legs raise the feedback factor at crossover by about half at code 3, so the op-amp's GBW must
* drop with the code. The switch sits at the output, where its junction loads a low impedance, and its
* on-resistance adds a zero above 300 MHz to the branch. It is a transmission gate, because the PMOS
* alone, with its bulk at vdd, reaches tens of kohm at the bottom of a full-scale swing at -40 C.
xccs_p zp ccsp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.8 pF, half of Cc again
xccs_n zn ccsn sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; matches xccs_p
xccsw_p outp cc_b ccsp vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; about 0.5 kohm at VSG 0.9 V, gate on en2_b
xccsw_n outn cc_b ccsn vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; matches xccsw_p
xccsn_p outp cc ccsp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; keeps the gate under 0.6 kohm from 0.6 to 1.2 V at the slow cold corners, gate on en2
xccsn_n outn cc ccsn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; matches xccsn_p
.ends tical_ota
