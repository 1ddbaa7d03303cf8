* LO driver of one phase: two inverters, then AC coupling to the switch gates
.subckt tical_lo lo en g vlo vdd_lo vss_lo

* inverter chain
* The first stage keeps its PMOS wide so that its threshold sits near mid-supply, because the
* divider's 50 ps edges turn every 1% of threshold shift into about 1.7 ps of pulse width.
xinv1_p lo_b lo vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 W=28.8 L=0.15 nf=6 ad=4.176 as=5.568 pd=30.54 ps=40.72 ; threshold near mid-supply
xinv1_n lo_b lo vss_lo vss_lo sky130_fd_pr__nfet_01v8 W=5.25 L=0.15 nf=2 ad=0.7612 as=1.5225 pd=5.83 ps=11.66 ; fan-out near 2, so the pulse keeps its flat top at ss_hot
xinv2_p drive lo_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 W=22.5 L=0.15 nf=4 ad=3.2625 as=4.8937 pd=23.66 ps=35.49 ; rise near fall at the gates at ss_cold
xinv2_n drive lo_b vss_lo vss_lo sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; sets on-time at ss_hot against overlap at ff_cold

* coupling and bias
* Cc is kept small enough that the first pulses after the LO starts, which reach about vlo + k vdd,
* stay within the oxide limit at fs_hot.
xcc drive g sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.4 pF, k near 0.9
xrb g vlo vss_lo sky130_fd_pr__res_high_po W=0.35 L=20 ; about 18 kohm, Rb Cc near 10 ns

* local decoupling
* Each edge draws its charge from here, because the 1 nH of the package passes none of it within 50 ps.
xdecap vss_lo vdd_lo vss_lo vss_lo sky130_fd_pr__nfet_01v8 W=1200 L=1 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38 ; about 10 pF, 40 pF for the four drivers puts the package resonance near 0.6 GHz, well below the LO
.ends tical_lo
