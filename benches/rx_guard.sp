TICAL receiver guard loop bench: phase margin of tical_lobias's guard, broken at its Kelvin sense by Tian's injection,
* with the four mixer nodes held at 0.7 V, where the guard sets vlo

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc

.include benches/rx_gate_bias.inc

* the channel's reference of supply.inc sunk to vss, where a channel's mirror would take it
vreference_sink iref vss_chip dc 0

* The channels are replaced by the level of a TIA still coming up: the mixer nodes held at 0.7 V, 22%
* under vcm, so that the guard holds vlo near 1.294 times 0.7 V and the main loop's pass device is fully on.
.param channel_level=0.7
vchannel_ip ip vss_chip dc {channel_level}
vchannel_in in vss_chip dc {channel_level}
vchannel_qp qp vss_chip dc {channel_level}
vchannel_qn qn vss_chip dc {channel_level}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vlo) v(vlo_s) v(vcm) v(ip) v(in) v(qp) v(qn) vprobe_lo#branch

op
let vlo_above_vcm = v(vlo) - v(vcm)
let vlo_over_channel = v(vlo)/((v(ip) + v(in) + v(qp) + v(qn))/4)
print vlo_above_vcm vlo_over_channel > level.txt

alter @vprobe_lo[acmag] = 1
ac dec 20 1k 10g
wrdata bias_voltage.dat v(vlo) v(vlo_s)
alter @vprobe_lo[acmag] = 0

alter @iprobe_lo[acmag] = 1
ac dec 20 1k 10g
wrdata bias_current.dat vprobe_lo#branch
.endc
.end
