* LO gate bias, vlo = vcm (1 + R1/R2), about 0.2 V above vcm
.subckt tical_lobias vcm iref_lo ip in qp qn vlo vlo_s en vdd vss

* reference mirror
xref iref_lo iref_lo vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; four 5 um units at 20 uA
xtail tail iref_lo vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; two units, 10 uA tail
xsink vlo iref_lo vss vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; 80 uA, above the four Rb currents when the LO starts, so xpass never turns off

* error amplifier, feedback on the diode side
xin_fb mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_cm gate vcm tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; large area for a small offset, which the divider multiplies by 1.22
xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_o gate mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; xpass's current density, so the gate sits at the mirror's level

* pass device and compensation
xpass vlo gate vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=0.5 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 ; 90 uA for the sink and the divider
* A light Miller capacitor lets vlo recover from the LO's start within about 100 ns, and xrz damps
* the ringing that it would bring against the 10 pF on vlo.
xcm gate zero sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF Miller, dominant pole at the pass gate
xrz zero vlo vss sky130_fd_pr__res_high_po W=0.69 L=6 ; about 3 kohm, a zero near the output pole
xcl vlo vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 ; 10 pF, holds vlo against the four Rb currents at 2.4 GHz

* divider, R1 two units and R2 nine
xr1a vlo r1 vss sky130_fd_pr__res_high_po W=0.69 L=20 ; 10 uA through the eleven units
xr1b r1 fb vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2a fb r2a vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2b r2a r2b vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2c r2b r2c vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2d r2c r2d vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2e r2d r2e vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2f r2e r2f vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2g r2f r2g vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2h r2g r2h vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2i r2h vss vss sky130_fd_pr__res_high_po W=0.69 L=20
.ends tical_lobias
