TICAL psr bench: supply ripple to differential output, and the operating point of each mismatch sample

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

vsupply supply 0 dc {vdd} ac 1
venable enable 0 dc 1
imixer mixn mixp dc 0 ac 0
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(supply) v(outp) v(outn) v(vcm_bench)

* operating point of this mismatch sample, read by benches/post_psr.py
op
let cm_out = (v(outp) + v(outn))/2
let cm_ref = v(vcm_bench)
let offset = v(outp) - v(outn)
print cm_out cm_ref offset > op.txt

ac dec 20 100k 10meg
wrdata psr.dat v(supply) v(outp,outn)
.endc
.end
