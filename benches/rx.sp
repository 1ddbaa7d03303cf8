TICAL rx bench: conversion, I and Q balance, LO gate timing, oxide, LO power and common mode of the receiver baseband

.include cells/tical_rx.spice
.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc

* LO at 2.4 GHz, phase k delayed by k quarters of a period. The pins get the divider's worst edges,
* 50 ps from 20 to 80% (a linear ramp of 83.3 ps), with the flat top shortened by one edge so that
* each pulse is 25% wide at mid-swing.
.param lo_frequency=2.4g
.param lo_period={1/lo_frequency}
.param lo_duty=0.25
.param lo_edge={50p/0.6}
.param lo_top={lo_duty*lo_period - lo_edge}

* each RF tone at 100 uA peak, about a quarter of full scale at the baseband
.param rf_amplitude=100u

* tone offsets from the LO and their levels; the records move them, and tone c is off unless set
.param tone_a_offset=10meg
.param tone_b_offset=20meg
.param tone_c_offset=3meg
.param tone_a_amplitude={rf_amplitude}
.param tone_b_amplitude={rf_amplitude}
.param tone_c_amplitude=0

* Rb Cc is near 10 ns, so the gates have settled by 70 ns; the measuring window follows
.param run_end=170n

* levels for post_rx.py
.csparam vdd_level = {vdd}
.csparam vcm_level = {vcm}
.csparam rf_amplitude = {rf_amplitude}
.csparam run_end = {run_end}

* The aggressor of supply.inc is held still, because the planted LO fault reruns this bench at every
* corner and CI's time is tight. At tt and ss_cold it added 5 to 15% to the run's time and moved no
* figure by more than 2 mV of oxide voltage or 0.2 ps of overlap; its 32 MHz is no whole number of
* cycles in the window anyway.
.param aggressor=0

vsupply supply 0 dc {vdd}
venable enable 0 dc 1

* the other channel's and the LO bias's references, as breference in supply.inc
breference_q vdd_tia iref_q i = {20u}*v(enable)
breference_lo vdd_tia iref_lo i = {20u}*v(enable)

* LO supply through its own package pins, beside the TIAs'. No decoupling is added here, because
* tical_lo carries its own.
vsupply_lo supply_lo 0 dc {vdd}
rpkg_vdd_lo supply_lo pkg_vdd_lo 0.5
lpkg_vdd_lo pkg_vdd_lo vdd_lo 1n
rpkg_vss_lo vss_lo pkg_vss_lo 0.5
lpkg_vss_lo pkg_vss_lo 0 1n

* LO divider outputs through 100 ohm
vlo0 lo_drive0 0 pulse(0 {vdd} {0*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vlo1 lo_drive1 0 pulse(0 {vdd} {1*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vlo2 lo_drive2 0 pulse(0 {vdd} {2*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vlo3 lo_drive3 0 pulse(0 {vdd} {3*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
rlo0 lo_drive0 lo0 100
rlo1 lo_drive1 lo1 100
rlo2 lo_drive2 lo2 100
rlo3 lo_drive3 lo3 100

* transconductor, a Norton source of 1 kohm and 0.3 pF a side, AC-coupled to the mixer, with
* tones at LO + 10 and LO + 20 MHz
irf_a rf_sourcen rf_sourcep dc 0 sin(0 {tone_a_amplitude} {lo_frequency + tone_a_offset})
irf_b rf_sourcen rf_sourcep dc 0 sin(0 {tone_b_amplitude} {lo_frequency + tone_b_offset})
irf_c rf_sourcen rf_sourcep dc 0 sin(0 {tone_c_amplitude} {lo_frequency + tone_c_offset})
rrf_p rf_sourcep 0 1k
rrf_n rf_sourcen 0 1k
crf_p rf_sourcep 0 0.3p
crf_n rf_sourcen 0 0.3p
ccouple_p rf_sourcep rfp 10p
ccouple_n rf_sourcen rfn 10p

xrx rfp rfn lo0 lo1 lo2 lo3 att0 att1 en vcm iref iref_q iref_lo outip outin outqp outqn vdd_tia vss_chip vdd_lo vss_lo tical_rx

* next stage
cload_ip outip vss_chip 1p
cload_in outin vss_chip 1p
cload_qp outqp vss_chip 1p
cload_qn outqn vss_chip 1p

* gear, because trapezoidal integration rings point to point on the LO edges and the package
.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(lo0) v(lo1) v(lo2) v(lo3) v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3)
+ v(rfp) v(rfn) v(xrx.ip) v(xrx.in) v(xrx.qp) v(xrx.qn)
+ v(outip) v(outin) v(outqp) v(outqn) v(vcm_bench) v(xrx.vlo)
+ v(supply_lo) i(vsupply_lo) v(lo_drive0) v(lo_drive1) v(lo_drive2) v(lo_drive3)
+ i(vlo0) i(vlo1) i(vlo2) i(vlo3)

* Steps of at most 10 ps. With 5 ps at tt the figures moved by 0.03 dB of conversion, 0.03% of
* on-time, 0.01 ps of overlap and 1.3% of LO power, and the run took half as long again.
tran 5p $&run_end 0 10p

let lo_supply_power = -v(supply_lo)*i(vsupply_lo)
let lo_pin_power = -(v(lo_drive0)*i(vlo0) + v(lo_drive1)*i(vlo1) + v(lo_drive2)*i(vlo2) + v(lo_drive3)*i(vlo3))
wrdata rx.dat v(lo0) v(lo1) v(lo2) v(lo3) v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3)
+ v(rfp) v(rfn) v(xrx.ip) v(xrx.in) v(xrx.qp) v(xrx.qn)
+ v(outip) v(outin) v(outqp) v(outqn) v(vcm_bench) v(xrx.vlo) lo_supply_power lo_pin_power
print vdd_level vcm_level rf_amplitude > levels.txt
.endc
.end
