* Differential-difference common-mode feedback amplifier
.subckt tical_cmfb outp outn vcm cmo vbn vdd vss

* sensing pairs
xsense_p vs outp sa vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; input-pair density, so its tail sits at the main tail voltage
xref_p vc vcm sa vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; matches xsense_p
xsense_n vs outn sb vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; matches xsense_p
xref_n vc vcm sb vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; matches xsense_p
xtail_a sa vbn vss vss sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 1.5 reference units, 30 uA
xtail_b sb vbn vss vss sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; matches xtail_a

* sense-side load, a copy of the vcm-side diode so that both pairs see the same VDS
xsense_load_d sd vs vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmirror_d
xsense_load_dc vs vs sd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmirror_dc

* vcm-side current mirrored into cmo
xmirror_d md vc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; diode load, 30 uA at balance, small for a high pole at vc
xmirror_dc vc vc md vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; self-cascode, holds both mirror sides at the same VSD over supply
xmirror_o mo vc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; four times xmirror_d
xmirror_oc cmo vc mo vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; four times xmirror_dc

* common-mode lead
xlead_p outp vc sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 ; 0.9 pF lead into vc for common-mode phase margin, differential signals cancel at vc
xlead_n outn vc sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 ; matches xlead_p

* fixed current taken from the cmo diode
xfixed cf vbn vss vss sky130_fd_pr__nfet_01v8 W=47.2 L=1 nf=8 ad=6.844 as=7.70 pd=49.52 ps=55.71 ; 96 uA, leaves 24 uA for the diode at balance and about 140 uA at start-up
xfixed_cas cmo vcm cf vss sky130_fd_pr__nfet_01v8_lvt W=34 L=0.5 nf=8 ad=4.93 as=5.546 pd=36.32 ps=40.86 ; holds xfixed at the reference VDS
xdiode cmo cmo vss vss sky130_fd_pr__nfet_01v8_lvt W=2.8 L=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76 ; two fingers of the stage-1 sinks, at twice the old current for a higher pole at cmo

.ends tical_cmfb
