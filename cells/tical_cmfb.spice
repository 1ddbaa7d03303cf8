* Differential-difference common-mode feedback amplifier
.subckt tical_cmfb outp outn vcm cmo vbn vdd vss

* output common mode
* The pairs sense the outputs' average, not each output: a pair steered fully by a 0.2 V swing is blind to
* the common mode, which then sags by up to 70 mV at the peaks at ss_cold and moves the feedback switches.
xavg_p outp ocm vss sky130_fd_pr__res_high_po W=0.69 L=20 ; 10 kohm, 20 kohm across the outputs beside 2 kohm of feedback
xavg_n outn ocm vss sky130_fd_pr__res_high_po W=0.69 L=20 ; matches xavg_p

* sensing pairs
xsense_p vs ocm sa vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; input-pair density, so its tail sits at the main tail voltage
xref_p vc vcm sa vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; matches xsense_p
xsense_n vs ocm sb vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; matches xsense_p
xref_n vc vcm sb vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; matches xsense_p
xtail_a sa vbn vss vss sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 1.5 reference units, 30 uA
xtail_b sb vbn vss vss sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; matches xtail_a

* sense-side load, a copy of the vcm-side diode so that both pairs see the same VDS
xsense_load_d sd vs vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matches xmirror_d
xsense_load_dc vs vs sd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmirror_dc

* vcm-side current mirrored into cmo
xmirror_d md vc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; diode load, 30 uA at balance; short and wide, so that the stack's VSG is set by xmirror_dc
xmirror_dc vc vc md vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; self-cascode, long so that its DIBL holds the output side's ratio within about 1.4% over 1.62 to 1.98 V (4.2% at L = 0.5 um)
xmirror_o mo vc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; eight times xmirror_d
xmirror_oc cmo vc mo vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; eight times xmirror_dc

* common-mode lead
xlead_p outp vc sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 ; 0.9 pF lead into vc for common-mode phase margin, differential signals cancel at vc
xlead_n outn vc sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2 ; matches xlead_p

* fixed current taken from the cmo diode
xfixed cf vbn vss vss sky130_fd_pr__nfet_01v8 W=93.2 L=1 nf=16 ad=13.51 as=15.2 pd=98.8 ps=111.2 ; 189 uA, leaves about 50 uA for the diode at balance, which centres the output common-mode error over the corners, and about 290 uA at start-up
xfixed_cas cmo vcm cf vss sky130_fd_pr__nfet_01v8_lvt W=68 L=0.5 nf=16 ad=9.86 as=11.09 pd=72.64 ps=81.72 ; holds xfixed at the reference VDS
xdiode cmo cmo vss vss sky130_fd_pr__nfet_01v8_lvt W=5.6 L=0.35 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 ; four fingers of the stage-1 sinks at 12 uA each, 48 uA for a cmo pole above the loop's crossover

.ends tical_cmfb
