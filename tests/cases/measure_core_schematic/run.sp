* recorded: an ac bench deck at tt as signoff wrote it, models and the aggressor left out
.subckt tical inp inn outp outn vcm iref vdd vss
xcore inp inn outp outn vcm cm cm vbn vbcn vbp vbn2 vdd vss tical_core
xfb inp inn outp outn vss tical_feedback
xbias iref vcm vbn vbcn vbp vbn2 vdd vss tical_bias
.ends tical
.subckt tical_core inp inn outp outn vcm cmo cmc vbn vbcn vbp vbn2 vdd vss
xota inp inn outp outn cmc vbn vbcn vbp vbn2 vdd vss tical_ota
xcmfb outp outn vcm cmo vbn vdd vss tical_cmfb
.ends tical_core
xagg1 agg0 vss_chip vss_chip vdd_chip vdd_chip agg1 sky130_fd_sc_hd__inv_4
cload_p outp vss_chip 1p
vsupply supply 0 dc {vdd}
venable enable 0 dc 1
imixer mixn mixp dc 0 ac 1
xdut inp inn outp outn vcm iref vdd_tia vss_chip tical
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(inp) v(inn) v(outp) v(outn) v(vcm_bench) vsense_p#branch vsense_n#branch
op
let cm_out = (v(outp) + v(outn))/2
let cm_ref = v(vcm_bench)
.endc
.end
