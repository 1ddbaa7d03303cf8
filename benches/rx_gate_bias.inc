* TICAL receiver gate bias bench body: tical_lobias, the four LO drivers and the mixer, with the link from
* vlo to vlo_s broken by Tian's probe. The deck includes supply.inc first and attaches what the mixer
* nodes ip, in, qp and qn see.

* the aggressor is left still, which an AC run would not see anyway
.param aggressor=0

vsupply supply 0 dc {vdd}
venable enable 0 dc 1

* the gate bias's reference, as breference in supply.inc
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

* the gate bias, LO drivers and mixer of tical_rx built here, so that the link from vlo to vlo_s can be broken
xlobias vcm iref_lo ip in qp qn vlo vlo_s en vdd_tia vss_chip tical_lobias
xlo0 lo0 en g0 vlo vdd_lo vss_lo tical_lo
xlo1 lo1 en g1 vlo vdd_lo vss_lo tical_lo
xlo2 lo2 en g2 vlo vdd_lo vss_lo tical_lo
xlo3 lo3 en g3 vlo vdd_lo vss_lo tical_lo
xmixer rfp rfn g0 g1 g2 g3 ip in qp qn vss_chip tical_mixer

* LO lines, as in tical_rx
cw_lo0 g0 vss_chip 20f
cw_lo1 g1 vss_chip 20f
cw_lo2 g2 vss_chip 20f
cw_lo3 g3 vss_chip 20f

* probe in the sense link, vlo driving and the divider loading
vprobe_lo vlo_s vlo dc 0 ac 0
iprobe_lo 0 vlo_s dc 0 ac 0
