* Receiver baseband, top level: LO drivers, quadrature mixer and the I and Q channels
.subckt tical_rx rfp rfn lo0 lo1 lo2 lo3 att0 att1 en vcm iref_i iref_q iref_lo outip outin outqp outqn vdd vss vdd_lo vss_lo
xlobias vcm iref_lo ip in qp qn vlo vlo en vdd vss tical_lobias

* LO drivers, phases 0 to 270 degrees
xlo0 lo0 en g0 vlo vdd_lo vss_lo tical_lo
xlo1 lo1 en g1 vlo vdd_lo vss_lo tical_lo
xlo2 lo2 en g2 vlo vdd_lo vss_lo tical_lo
xlo3 lo3 en g3 vlo vdd_lo vss_lo tical_lo

xmixer rfp rfn g0 g1 g2 g3 ip in qp qn vss tical_mixer

xi ip in outip outin vcm iref_i att0 att1 en vdd vss tical
xq qp qn outqp outqn vcm iref_q att0 att1 en vdd vss tical

* LO lines from the drivers to the mixer, about 150 um of met3 each, equal for the four phases
cw_lo0 g0 vss 20f
cw_lo1 g1 vss 20f
cw_lo2 g2 vss 20f
cw_lo3 g3 vss 20f

* baseband lines from the mixer to the TIA inputs
cw_ip ip vss 10f
cw_in in vss 10f
cw_qp qp vss 10f
cw_qn qn vss 10f
.ends tical_rx
