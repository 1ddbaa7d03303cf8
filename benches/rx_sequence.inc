* TICAL receiver sequence bench body: tical_rx with the LO running from the start and en stepped
* The deck sets start_off, ramp, on_at, off_at, run_end and en_edge before including this file. With
* start_off = 0 every node starts at 0 V and the supplies ramp with en high, en falls at off_at and rises
* again at on_at; with start_off = 1 the run starts from the operating point with en low and the supplies
* up, en rises at on_at and falls again at off_at, which may lie beyond run_end.

.include cells/tical_rx.spice
.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc

* LO at 2.4 GHz with the rx bench's edges, its amplitude following the LO supply
.param lo_frequency=2.4g
.param lo_period={1/lo_frequency}
.param lo_duty=0.25
.param lo_edge={50p/0.6}
.param lo_top={lo_duty*lo_period - lo_edge}

* levels and times for post_rx_sequence.py
.csparam vdd_level = {vdd}
.csparam vcm_level = {vcm}
.csparam start_off = {start_off}
.csparam ramp_end = {ramp*(1 - start_off)}
.csparam off_at = {off_at}
.csparam off_end = {off_at + en_edge}
.csparam on_at = {on_at}
.csparam on_end = {on_at + en_edge}
.csparam run_end = {run_end}

* aggressor still, as in the rx bench
.param aggressor=0

vsupply supply 0 pwl(0 {start_off*vdd} {ramp} {vdd})
venable enable 0 pwl(0 {start_off} {ramp} 1)
breference_q vdd_tia iref_q i = {20u}*v(enable)
breference_lo vdd_tia iref_lo i = {20u}*v(enable)

* LO supply through its own package pins
vsupply_lo supply_lo 0 pwl(0 {start_off*vdd} {ramp} {vdd})
rpkg_vdd_lo supply_lo pkg_vdd_lo 0.5
lpkg_vdd_lo pkg_vdd_lo vdd_lo 1n
rpkg_vss_lo vss_lo pkg_vss_lo 0.5
lpkg_vss_lo pkg_vss_lo 0 1n

* LO divider outputs through 100 ohm, running from the start at the LO supply's level
vphase0 phase0 0 pulse(0 1 {0*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vphase1 phase1 0 pulse(0 1 {1*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vphase2 phase2 0 pulse(0 1 {2*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
vphase3 phase3 0 pulse(0 1 {3*lo_period/4} {lo_edge} {lo_edge} {lo_top} {lo_period})
blo0 lo_drive0 0 v = v(supply_lo)*v(phase0)
blo1 lo_drive1 0 v = v(supply_lo)*v(phase1)
blo2 lo_drive2 0 v = v(supply_lo)*v(phase2)
blo3 lo_drive3 0 v = v(supply_lo)*v(phase3)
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
save v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3) v(rfp) v(rfn) v(xrx.ip) v(xrx.in) v(xrx.qp) v(xrx.qn)
+ v(outip) v(outin) v(outqp) v(outqn) v(vcm_bench) v(xrx.vlo) v(en)

if start_off = 0
  alter @ven_bit[pwl] = [ 0 1 $&off_at 1 $&off_end 0 $&on_at 0 $&on_end 1 ]
  tran 5p $&run_end 0 10p uic
else
  alter @ven_bit[pwl] = [ 0 0 $&on_at 0 $&on_end 1 $&off_at 1 $&off_end 0 ]
  tran 5p $&run_end 0 10p
end

wrdata rx_sequence.dat v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3) v(rfp) v(rfn) v(xrx.ip) v(xrx.in) v(xrx.qp) v(xrx.qn)
+ v(outip) v(outin) v(outqp) v(outqn) v(vcm_bench) v(xrx.vlo) v(en)
print vdd_level vcm_level start_off ramp_end off_at on_at run_end > levels.txt
.endc
