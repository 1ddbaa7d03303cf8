TICAL receiver gate bias loop bench: phase margin of tical_lobias, broken at its Kelvin sense by Tian's injection

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc

.include benches/rx_gate_bias.inc

* the other channel's reference, as breference in supply.inc
breference_q vdd_tia iref_q i = {20u}*v(enable)

* both channels and their baseband lines, as in tical_rx
xi ip in outip outin vcm iref att0 att1 en vdd_tia vss_chip tical
xq qp qn outqp outqn vcm iref_q att0 att1 en vdd_tia vss_chip tical
cw_ip ip vss_chip 10f
cw_in in vss_chip 10f
cw_qp qp vss_chip 10f
cw_qn qn vss_chip 10f

* next stage
cload_ip outip vss_chip 1p
cload_in outin vss_chip 1p
cload_qp outqp vss_chip 1p
cload_qn outqn vss_chip 1p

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
