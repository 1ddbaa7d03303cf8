TICAL receiver noise bench: estimate of the input-referred noise current at the RF port, phase 0 held on

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc

* KLU breaks .noise, so this deck keeps the sparse solver
.option sparse

* aggressor still
.param aggressor=0

vsupply supply 0 dc {vdd}
venable enable 0 dc 1
breference_q vdd_tia iref_q i = {20u}*v(enable)

* transconductor, a Norton source of 1 kohm and 0.3 pF a side, its resistors silent
irf gmn gmp dc 0 ac 1
rgm_p gmp vss_chip 1k noisy=0
rgm_n gmn vss_chip 1k noisy=0
cgm_p gmp vss_chip 0.3p
cgm_n gmn vss_chip 0.3p

* The 10 pF coupling is a short here (1 uF, 0.16 ohm at 1 MHz), as it is for the real signal at 2.4 GHz.
* At 1 MHz 10 pF (16 kohm) would block the held switch's path, and the estimate would read ten times
* higher (59 against 5.8 pA/rtHz at tt).
ccouple_p gmp rfp 1u
ccouple_n gmn rfn 1u

* phase 0 held on and the others off, at the two levels of the gate pulse (vlo = vcm + 0.2 V, k = 0.88)
.param vlo={vcm + 0.2}
.param gate_on={vlo + 0.75*0.88*vdd}
.param gate_off={vlo - 0.25*0.88*vdd}
vgate0 g0 0 dc {gate_on}
vgate1 g1 0 dc {gate_off}
vgate2 g2 0 dc {gate_off}
vgate3 g3 0 dc {gate_off}

xmixer rfp rfn g0 g1 g2 g3 ip in qp qn vss_chip tical_mixer

* baseband lines to the TIA inputs, as in tical_rx
cw_ip ip vss_chip 10f
cw_in in vss_chip 10f
cw_qp qp vss_chip 10f
cw_qn qn vss_chip 10f

* I and Q channels
xi ip in outp outn vcm iref att0 att1 en vdd_tia vss_chip tical
xq qp qn outqp outqn vcm iref_q att0 att1 en vdd_tia vss_chip tical

* next stage
cload_p outp vss_chip 1p
cload_n outn vss_chip 1p
cload_qp outqp vss_chip 1p
cload_qn outqn vss_chip 1p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(outp,outn) irf dec 20 100k 10meg
setplot noise1
wrdata rx_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
