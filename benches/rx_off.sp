TICAL receiver off bench: supply currents of tical_rx with en low, the references flowing and the LO running

.include cells/tical_rx.spice
.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc

* LO at 2.4 GHz with the rx bench's edges
.param lo_frequency=2.4g
.param lo_period={1/lo_frequency}
.param lo_duty=0.25
.param lo_edge={50p/0.6}
.param lo_top={lo_duty*lo_period - lo_edge}

* the currents are averaged over the last 24 LO periods
.param run_end=20n

* levels for post_rx_off.py
.csparam vdd_level = {vdd}
.csparam run_end = {run_end}
.csparam reference_current = 60u

* aggressor still: it draws from vdd_chip, ahead of the sensed TIA rail
.param aggressor=0

vsupply supply 0 dc {vdd}
venable enable 0 dc 1
breference_q vdd_tia iref_q i = {20u}*v(enable)
breference_lo vdd_tia iref_lo i = {20u}*v(enable)

* LO supply through its own package pins
vsupply_lo supply_lo 0 dc {vdd}
rpkg_vdd_lo supply_lo pkg_vdd_lo 0.5
lpkg_vdd_lo pkg_vdd_lo vdd_lo 1n
rpkg_vss_lo vss_lo pkg_vss_lo 0.5
lpkg_vss_lo pkg_vss_lo 0 1n

* LO divider outputs through 100 ohm, running
vlo0 lo_drive0 0 pulse(0 {vdd} {0*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vlo1 lo_drive1 0 pulse(0 {vdd} {1*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vlo2 lo_drive2 0 pulse(0 {vdd} {2*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vlo3 lo_drive3 0 pulse(0 {vdd} {3*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
rlo0 lo_drive0 lo0 100
rlo1 lo_drive1 lo1 100
rlo2 lo_drive2 lo2 100
rlo3 lo_drive3 lo3 100

* transconductor, a Norton source of 1 kohm and 0.3 pF a side, AC-coupled to the mixer, silent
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

.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save vsense_tia#branch i(vsupply_lo) v(en) v(xrx.vlo) v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3)

* en low from the operating point on
alter @ven_bit[dc] = 0
tran 1p $&run_end 0 1p

let lo_supply_current = -i(vsupply_lo)
wrdata rx_off.dat vsense_tia#branch lo_supply_current v(en) v(xrx.vlo) v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3)
print vdd_level run_end reference_current > levels.txt
.endc
.end
