* LO driver of one phase: a NAND of lo and en, an inverter, then AC coupling to the switch gates
.subckt tical_lo lo en g vlo vdd_lo vss_lo

* first stage, lo NAND en
* Its threshold sets the pulse width, because the divider's 50 ps edges turn every 1% of threshold shift
* into about 1.7 ps. The en device sits below the lo device, so that the stack's inner node is already
* low when lo rises, and is wide enough to cost the lo edge little.
xinv1_p lo_b lo vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 W=43.2 L=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9 ; threshold near mid-supply against the stack
xinv1_n lo_b lo stack vss_lo sky130_fd_pr__nfet_01v8 W=13 L=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16 ; pulls lo_b down within the 104 ps pulse at ss_hot
xen_n stack en vss_lo vss_lo sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xen_p lo_b en vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds lo_b high with en low, so drive and the gates stay low

* second stage
xinv2_p drive lo_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 W=29 L=0.15 nf=6 ad=4.205 as=5.607 pd=30.74 ps=40.99 ; gate rise, sets the conversion at ss_hot
xinv2_n drive lo_b vss_lo vss_lo sky130_fd_pr__nfet_01v8 W=12.5 L=0.15 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16 ; fall faster than rise, which keeps the overlap at cold 1.98 V

* coupling and bias
* Cc is kept small enough that the first pulses after the LO starts, which reach about vlo + k vdd,
* stay within the oxide limit at fs_hot.
xcc drive g sky130_fd_pr__cap_mim_m3_1 W=15 L=15 ; 0.45 pF, k near 0.88 with the 32 um switches
xrb g vlo vss_lo sky130_fd_pr__res_high_po W=0.35 L=20 ; about 18 kohm, Rb Cc near 10 ns

* local decoupling
* Each edge draws its charge from here, because the 1 nH of the package passes none of it within 50 ps.
xdecap vss_lo vdd_lo vss_lo vss_lo sky130_fd_pr__nfet_01v8 W=1200 L=1 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38 ; about 10 pF, 40 pF for the four drivers puts the package resonance near 0.6 GHz, well below the LO
.ends tical_lo
