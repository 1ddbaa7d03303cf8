* Two-stage Miller op-amp
.subckt tical_ota inp inn outp outn cmc vbn vbcn vbp vbn2 vdd vss

* stage 1
xpair inp inn dp dn tail vbcn vss tical_pair
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 W=190 L=1 nf=38 ad=27.55 as=29 pd=201 ps=211.6 ; 19 reference units, 380 uA
xload_p dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=136 L=1 nf=16 ad=19.72 as=22.18 pd=140.6 ps=158.2 ; 13.6 times the vbp diode, 252 uA at gm/ID 7.5 for low noise
xload_n dn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=136 L=1 nf=16 ad=19.72 as=22.18 pd=140.6 ps=158.2 ; matches xload_p
xsink_p dp cmc vss vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.35 nf=5 ad=1.218 as=1.218 pd=10.14 ps=10.14 ; five units of the CMFB diode, 62 uA at balance, lvt for low flicker noise
xsink_n dn cmc vss vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.35 nf=5 ad=1.218 as=1.218 pd=10.14 ps=10.14 ; matches xsink_p

* stage 2
xdrv_p outp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 ; 1 mA near gm/ID 9, VSG under 0.75 V at ss_cold
xdrv_n outn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 ; matches xdrv_p
xsrc_p outp vbn2 vss vss sky130_fd_pr__nfet_01v8 W=82 L=0.5 nf=10 ad=11.89 as=14.27 pd=84.9 ps=101.9 ; 41 times the vbn2 diode, 1 mA with its narrow-finger offset
xsrc_n outn vbn2 vss vss sky130_fd_pr__nfet_01v8 W=82 L=0.5 nf=10 ad=11.89 as=14.27 pd=84.9 ps=101.9 ; matches xsrc_p

* Miller compensation
xrz_p dp zp vss sky130_fd_pr__res_high_po W=5.73 L=4.0 ; about 300 ohm, zero near the output pole
xrz_n dn zn vss sky130_fd_pr__res_high_po W=5.73 L=4.0 ; matches xrz_p
xcc_p zp outp sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 ; 1.6 pF for 300 MHz GBW with gm1 3 mS
xcc_n zn outn sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 ; matches xcc_p

.ends tical_ota
