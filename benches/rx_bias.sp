TICAL receiver gate bias loop bench: phase margin of tical_lobias, broken at its Kelvin sense by Tian's injection

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc

* the aggressor is left still, which an AC run would not see anyway
.param aggressor=0

vsupply supply 0 dc {vdd}
venable enable 0 dc 1

* the other channel's and the gate bias's references, as breference in supply.inc
breference_q vdd_tia iref_q i = {20u}*v(enable)
breference_lo vdd_tia iref_lo i = {20u}*v(enable)

* LO supply through its own package pins, as in the rx bench
vsupply_lo supply_lo 0 dc {vdd}
rpkg_vdd_lo supply_lo pkg_vdd_lo 0.5
lpkg_vdd_lo pkg_vdd_lo vdd_lo 1n
rpkg_vss_lo vss_lo pkg_vss_lo 0.5
lpkg_vss_lo pkg_vss_lo 0 1n

* lo pins held low, so each Rb line sees its gates through Cc and a driver held at vss_lo
vlo_pins lo_drive 0 dc 0
rlo0 lo_drive lo0 100
rlo1 lo_drive lo1 100
rlo2 lo_drive lo2 100
rlo3 lo_drive lo3 100

* transconductor, a Norton source of 1 kohm and 0.3 pF a side, AC-coupled to the mixer
rgm_p gmp vss_chip 1k
rgm_n gmn vss_chip 1k
cgm_p gmp vss_chip 0.3p
cgm_n gmn vss_chip 0.3p
ccouple_p gmp rfp 10p
ccouple_n gmn rfn 10p

* tical_rx built here, so that the link from vlo to vlo_s can be broken
xlobias vcm iref_lo ip in qp qn vlo vlo_s en vdd_tia vss_chip tical_lobias
xlo0 lo0 en g0 vlo vdd_lo vss_lo tical_lo
xlo1 lo1 en g1 vlo vdd_lo vss_lo tical_lo
xlo2 lo2 en g2 vlo vdd_lo vss_lo tical_lo
xlo3 lo3 en g3 vlo vdd_lo vss_lo tical_lo
xmixer rfp rfn g0 g1 g2 g3 ip in qp qn vss_chip tical_mixer
xi ip in outip outin vcm iref att0 att1 en vdd_tia vss_chip tical
xq qp qn outqp outqn vcm iref_q att0 att1 en vdd_tia vss_chip tical

* LO and baseband lines, as in tical_rx
cw_lo0 g0 vss_chip 20f
cw_lo1 g1 vss_chip 20f
cw_lo2 g2 vss_chip 20f
cw_lo3 g3 vss_chip 20f
cw_ip ip vss_chip 10f
cw_in in vss_chip 10f
cw_qp qp vss_chip 10f
cw_qn qn vss_chip 10f

* next stage
cload_ip outip vss_chip 1p
cload_in outin vss_chip 1p
cload_qp outqp vss_chip 1p
cload_qn outqn vss_chip 1p

* probe in the sense link, vlo driving and the divider loading
vprobe_lo vlo_s vlo dc 0 ac 0
iprobe_lo 0 vlo_s dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vlo) v(vlo_s) v(vcm) vprobe_lo#branch

op
let vlo_above_vcm = v(vlo) - v(vcm)
print vlo_above_vcm > level.txt

alter @vprobe_lo[acmag] = 1
ac dec 20 1k 10g
wrdata bias_voltage.dat v(vlo) v(vlo_s)
alter @vprobe_lo[acmag] = 0

alter @iprobe_lo[acmag] = 1
ac dec 20 1k 10g
wrdata bias_current.dat vprobe_lo#branch
.endc
.end
