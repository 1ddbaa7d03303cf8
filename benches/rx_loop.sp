TICAL receiver loop bench: phase margins of the I channel behind the quadrature mixer, by Tian's double injection

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc

* the aggressor is left still, which an AC run would not see anyway
.param aggressor=0

vsupply supply 0 dc {vdd}
venable enable 0 dc 1
breference_q vdd_tia iref_q i = {20u}*v(enable)

* transconductor, a Norton source of 1 kohm and 0.3 pF a side, AC-coupled to the rf nodes
* The held switch cannot translate the source to baseband, where the coupling is open, so the I channel
* sees almost no source resistance. Its differential loop gain is about 11 dB higher at 1 MHz than in
* the loop bench and its margin about 5 deg lower. The switching mixer presents about 0.8 kohm instead.
* The resistors go to ground a side, which adds about 1.5 deg of common-mode margin at ff_cold against
* a floating 2 kohm.
rgm_p gmp vss_chip 1k noisy=0
rgm_n gmn vss_chip 1k noisy=0
cgm_p gmp vss_chip 0.3p
cgm_n gmn vss_chip 0.3p
ccouple_p gmp rfp 10p
ccouple_n gmn rfn 10p

* Phase 0 is held on and the others off, at the two levels of the gate pulse: vlo + 0.75 k vdd and
* vlo - 0.25 k vdd, with vlo = vcm + 0.2 V and k = 0.88.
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

* Q channel on the off switches
xq qp qn outqp outqn vcm iref_q att0 att1 en vdd_tia vss_chip tical

* I channel built here, so that the loops can be broken outside tical_core
xcore ip in outp_amp outn_amp vcm cmo cmc vbn vbcn vbp vbn2 en2 en2_b vdd_tia vss_chip tical_core
xfb ip in outp outn en1_b en2_b en3_b vdd_tia vss_chip tical_feedback
xbias iref vcm en vbn vbcn vbp vbn2 vdd_tia vss_chip tical_bias
xgain att0 att1 en1_b en2_b en3_b en3 en2 vdd_tia vss_chip tical_gain
xsink outp_amp outn_amp vbn2 en3 en vdd_tia vss_chip tical_sink

* next stage
cload_p outp vss_chip 1p
cload_n outn vss_chip 1p
cload_qp outqp vss_chip 1p
cload_qn outqn vss_chip 1p

* differential probe at the op-amp outputs, injected antisymmetrically
vprobe_p outp outp_amp dc 0 ac 0
vprobe_n outn outn_amp dc 0 ac 0 180
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0 180

* common-mode probe in the cmo to cmc link
vprobe_cm cmc cmo dc 0 ac 0
iprobe_cm 0 cmc dc 0 ac 0

* link wire, 5 fF a side as in tical
cw_cmo cmo vss_chip 5f
cw_cmc cmc vss_chip 5f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(outp_amp) v(outn_amp) v(cmo) v(cmc) vprobe_p#branch vprobe_n#branch vprobe_cm#branch

alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
ac dec 20 100k 10g
wrdata dm_voltage.dat v(outp_amp,outn_amp) v(outp,outn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0

alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 20 100k 10g
wrdata dm_current.dat vprobe_p#branch vprobe_n#branch
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0

alter @vprobe_cm[acmag] = 1
ac dec 20 100k 10g
wrdata cm_voltage.dat v(cmo) v(cmc)
alter @vprobe_cm[acmag] = 0

alter @iprobe_cm[acmag] = 1
ac dec 20 100k 10g
wrdata cm_current.dat vprobe_cm#branch
.endc
.end
