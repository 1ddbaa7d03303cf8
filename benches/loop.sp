TICAL loop bench: differential and common-mode phase margin by Tian's double injection

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

vsupply supply 0 dc {vdd}
venable enable 0 dc 1
imixer mixn mixp dc 0 ac 0

* top level built here, so that the loops can be broken outside tical_core
xcore inp inn outp_amp outn_amp vcm cmo cmc vbn vbcn vbp vbn2 en2 en2_b vdd_tia vss_chip tical_core
xfb inp inn outp outn en1_b en2_b en3_b vdd_tia vss_chip tical_feedback
xbias iref vcm en vbn vbcn vbp vbn2 vdd_tia vss_chip tical_bias
xgain att0 att1 en1_b en2_b en3_b en3 en2 vdd_tia vss_chip tical_gain
xsink outp_amp outn_amp vbn2 en3 en vdd_tia vss_chip tical_sink

* differential probe at the op-amp outputs, injected antisymmetrically
vprobe_p outp outp_amp dc 0 ac 0
vprobe_n outn outn_amp dc 0 ac 0 180
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0 180

* common-mode probe in the cmo to cmc link
vprobe_cm cmc cmo dc 0 ac 0
iprobe_cm 0 cmc dc 0 ac 0

* link wire, 5 fF a side as in tical, and link_extra more split between the sides
.param link_extra=0
cw_cmo cmo vss_chip {5f + link_extra/2}
cw_cmc cmc vss_chip {5f + link_extra/2}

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
