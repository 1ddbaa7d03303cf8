* Stage-2 sinks switched in at code 3, and the outputs' pull-ups while off
.subckt tical_sink outp outn vbn2 en3 en vdd vss

* At code 3 a 0.4 V peak differential output drives 1.6 mA peak through 125 ohm a side, more than
* the 1.5 mA class-A source of stage 2 can sink. These sources add 1.1 to 1.2 mA a side at code 3 only,
* so that power at code 0 is unchanged.
xsrc_p outp vbn2 bp vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 ; 48 vbn2 diode units, 1.15 mA at the diode's density
xsw_p bp en3 vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 ; 2.6 to 6.7 ohm over the corners with en3 high, so the source loses at most 7 mV of VGS
xsrc_n outn vbn2 bn vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 ; matches xsrc_p
xsw_n bn en3 vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 ; matches xsw_p

* outputs held at vdd while off
* With the bias off nothing drives the outputs or the stage-1 nodes that gate the stage-2 drivers. Both
* outputs are pulled to vdd, where a driver left on by its floating gate has no drain voltage to draw
* current with. Leakage alone takes them there as well, but at tt they were still 80 mV short 0.9 us
* after the supply ramp, drawing 0.8 uA as they charged. The inputs follow through Rf, so whatever
* hangs on them (the mixer, the receiver's common-mode sense) sees vdd while off.
xoff_p outp en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes an output and, through Rf, its input with the mixer's 5 pF to vdd within 0.3 us of the supply ramp's end at ss_cold, the slowest
xoff_n outn en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xoff_p

* estimated wire loads to the core's outputs
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vbn2 vbn2 vss 20f
.ends tical_sink
