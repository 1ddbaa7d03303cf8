* Gain-step decoder and switch drivers, static CMOS
.subckt tical_gain att0 att1 en1_b en2_b en3_b en3 en2 vdd vss

* Code n turns on legs 1 to n: en1 = att0 | att1, en2 = att1, en3 = att0 & att1. The legs' PMOS
* switches take the complements, and the code-3 stage-2 sinks take en3.

* en1: NOR, then its inverse
xnor1_pa nor1_m att0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the inverter's PMOS
xnor1_pb nor1 att1 nor1_m vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor1_na nor1 att0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor1_nb nor1 att1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1_p en1 nor1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the leg-1 driver
xinv1_n en1 nor1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* en2: att1 buffered, which also gates the NMOS half of the core's code-2 Miller switch
xinv2_p att1_b att1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the pin
xinv2_n att1_b att1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2_p en2 att1_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2_n en2 att1_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* en3: NAND, then its inverse
xnand3_pa nand3 att0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3_pb nand3 att1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3_na nand3 att0 nand3_m vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair, twice the inverter's NMOS
xnand3_nb nand3_m att1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_p en3_int nand3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3_n en3_int nand3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch-gate drivers: legs 1, 2 and 3 hold two, four and eight slice switch gates, so the drivers
* double from leg to leg. They are kept weak for 10-90% edges of 3 to 11 ns over the corners, which
* spreads each switch's gate current, and the outputs still settle within 60 ns of a code change.
xdrv1_p en1_b en1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; rise 4.2 to 7.3 ns into leg 1's gates over the corners
xdrv1_n en1_b en1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, fall 3.6 to 10.9 ns
xdrv2_p en2_b en2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; twice xdrv1_p for leg 2
xdrv2_n en2_b en2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice xdrv1_n
xdrv3_p en3_b en3_int vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; four times xdrv1_p for leg 3
xdrv3_n en3_b en3_int vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times xdrv1_n
xdrv3s_p en3 en3_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; the sinks' two switch gates, rise 4.7 to 7.9 ns
xdrv3s_n en3 en3_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, fall 3.5 to 7.6 ns

* estimated wire loads; the enables run the length of the feedback array
cw_en1_b en1_b vss 30f
cw_en2_b en2_b vss 30f
cw_en3_b en3_b vss 30f
cw_en3 en3 vss 30f
.ends tical_gain
