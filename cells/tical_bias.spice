* Bias generator from the 20 uA reference
.subckt tical_bias iref vcm en vbn vbcn vbp vbn2 vdd vss

* reference diode
xrep_ref iref vcm tref vss sky130_fd_pr__nfet_01v8_lvt W=7.2 L=0.5 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 ; input-device replica, holds xref at the tail VDS
xref tref vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; tail unit, 20 uA
xrgate iref vbn vss sky130_fd_pr__res_high_po W=0.69 L=10 ; 5 kohm gate line, filters the vbn mirrors

* PMOS load bias
xnp tp vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; one unit, 20 uA
xrep_p vbp vcm tp vss sky130_fd_pr__nfet_01v8_lvt W=7.2 L=0.5 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 ; replica cascode
xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 ; 1/19 of a stage-1 load, at its low VDSAT

* cascode bias from the input replica
xnc tc vbn vss vss sky130_fd_pr__nfet_01v8 W=30 L=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; three units, 60 uA: 40 uA from xcas_rep and 20 uA for xrep_c
xrep_c vdd vcm tc vss sky130_fd_pr__nfet_01v8_lvt W=172.8 L=0.5 nf=24 ad=25.06 as=27.14 pd=179.76 ps=194.74 ; input replica at 1/21 of the pair's current density, which puts tc 30 to 50 mV more than the pair's VDSAT above the tail at any process corner
xcas_rep vbcn vbcn tc vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cascode replica at four times the cascodes' 12 uA/um, which adds about 110 mV of VGS with no threshold term in it
xpc vbcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 ; two vbp diodes, 40 uA, for the replica's density at a width above the kit's least

* stage-2 source bias
xpn2 vbn2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 ; 20 uA, a copy of the vbp diode
xdiode_n2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/41 of a stage-2 source

* enable
* With en low every bias node sits at its off rail, and the reference current, which the chip's bias
* generator keeps sending, goes to vss through xoff_iref instead of a mirror.
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives four small gates, twice the NMOS for even edges
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_iref iref en_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes the 20 uA with iref at 12 to 29 mV over the corners; L 0.5 um, so that it leaks at most 2 pA off the reference when on
xoff_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; carries only what xrgate passes from the clamped iref
xoff_vbcn vbcn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; xpc is off with vbp at vdd
xoff_vbn2 vbn2 en_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; xpn2 is off with vbp at vdd
xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; xnp is off with vbn at vss, so only leakage flows

* estimated wire loads, to be dropped once the block is drawn
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vbcn vbcn vss 10f
cw_vbn2 vbn2 vss 20f
.ends tical_bias
