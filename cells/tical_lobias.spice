* LO gate bias, vlo = 1.222 vcm (about vcm + 0.2 V), or less while the baseband common mode is low
.subckt tical_lobias vcm iref_lo ip in qp qn vlo vlo_s en vdd vss

* A guard loop holds vlo at or below 1.294 times the mixer nodes' sensed average, so that the gates'
* swing follows the channel while the TIAs come up. vlo does not follow the channel above vcm: at
* power-up the TIAs' common mode runs up to the rail, and a vlo that followed it lagged by 0.8 V when
* it came back (2.1 V of oxide at fs_hot).

* common-mode sense
xs_ip_a ip s_ip vss sky130_fd_pr__res_high_po W=0.35 L=70 ; about 140 kohm a node, 0.34 pA/rtHz into it
xs_ip_b s_ip cm vss sky130_fd_pr__res_high_po W=0.35 L=70
xs_in_a in s_in vss sky130_fd_pr__res_high_po W=0.35 L=70
xs_in_b s_in cm vss sky130_fd_pr__res_high_po W=0.35 L=70
xs_qp_a qp s_qp vss sky130_fd_pr__res_high_po W=0.35 L=70
xs_qp_b s_qp cm vss sky130_fd_pr__res_high_po W=0.35 L=70
xs_qn_a qn s_qn vss sky130_fd_pr__res_high_po W=0.35 L=70
xs_qn_b s_qn cm vss sky130_fd_pr__res_high_po W=0.35 L=70

* enable
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference mirror
* With en low the mirrors' gate line is cut from the diode and grounded, while iref_lo keeps flowing
* into xref.
xref iref_lo iref_lo vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; four 5 um units at 20 uA
xbias_on iref_lo en bias vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no current, only the gate line's level
xbias_off bias en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; four units, 20 uA tail, which slews the pass gate down from vdd when en rises at twice the rate of 10 uA
xsink vlo bias vss vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; 80 uA, above the four Rb currents when the LO starts, so xpass never turns off

* error amplifier, feedback on the diode side
xin_fb mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_vcm gate vcm tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; large area for a small offset, which the divider multiplies by 1.22
xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_o gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; xpass's device and current density, so the gate sits at the mirror's level (vlo 196 to 198 mV above vcm)

* pass device and compensation
xpass vlo gate mid vdd sky130_fd_pr__pfet_01v8_lvt W=36 L=0.5 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 ; 90 uA for the sink and the divider; lvt, so its gate sits about 0.7 V nearer vdd (tt and fs_hot) and has less to slew when en rises
* A light Miller capacitor lets vlo recover from the LO's start within about 100 ns, and xrz damps
* the ringing that it would bring against the 10 pF on vlo. The guard's Miller network loads vlo too,
* which took xrz from 3 to 8 kohm (49 to 59 deg at ff_cold).
xcm gate zero sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF Miller, dominant pole at the pass gate
xrz zero vlo vss sky130_fd_pr__res_high_po W=0.69 L=16 ; about 8 kohm, a zero near the output pole
xcl vlo vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 ; 10 pF, holds vlo against the four Rb currents at 2.4 GHz

* guard amplifier, its pass device in series with xpass, so the lower setting of vlo wins
* Below about 0.4 V of common mode the pair's tail runs out of headroom and the guard stops following
* the channel: a transient of the cell alone with 10 uA tails left vlo at 0.41 to 0.55 V with the
* channel at 0 V, while the operating point with the mixer nodes held at 0 V has vlo at 0 V (the rx_guard
* deck at 0 V, at the five corners).
xtail_guard tail_guard bias vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 20 uA, as xtail, so the guard's pass gate reaches its on level as fast
xin_guard mirror_guard guard_fb tail_guard vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_cm gate_guard cm tail_guard vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dg mirror_guard mirror_guard vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_og gate_guard mirror_guard vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_guard mid gate_guard vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 ; fully on in normal operation, 8 mV across it at ss_cold
xcm_guard gate_guard zero_guard sky130_fd_pr__cap_mim_m3_1 W=22 L=22
xrz_guard zero_guard vlo vss sky130_fd_pr__res_high_po W=0.69 L=6

* off state
xgate_off gate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns xpass off
xguard_off gate_guard en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vlo is held at vcm while off, not at vss: the mixer nodes then sit at vdd and the gates at vcm, and when
* en rises with the LO running the gates' low level starts from vcm, where from vss it fell below 0 V
* while the channel was still near vdd (2.0 to 2.4 V of gate to drain).
xvlo_off_n vlo en_b vcm vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with xvlo_off_p about 2 kohm, vlo follows within a few 10 pF time constants
xvlo_off_p vlo en vcm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider from the Kelvin sense, R1 two units and R2 nine, the guard's tap half a unit below fb
xr1a vlo_s r1 vss sky130_fd_pr__res_high_po W=0.69 L=20 ; 10 uA through the eleven units
xr1b r1 fb vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2a_top fb guard_fb vss sky130_fd_pr__res_high_po W=0.69 L=10 ; 11/8.5, so the guard stays off until the common mode falls 6% under vcm
xr2a_bottom guard_fb r2a vss sky130_fd_pr__res_high_po W=0.69 L=10
xr2b r2a r2b vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2c r2b r2c vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2d r2c r2d vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2e r2d r2e vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2f r2e r2f vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2g r2f r2g vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2h r2g r2h vss sky130_fd_pr__res_high_po W=0.69 L=20
xr2i r2h r2i vss sky130_fd_pr__res_high_po W=0.69 L=20
xdivider_on r2i en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cuts the divider while off, so vcm feeds it nothing; about 150 ohm under 90 kohm moves vlo by 0.03%
.ends tical_lobias
