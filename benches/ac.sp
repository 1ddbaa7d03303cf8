TICAL ac bench: transimpedance, bandwidth, input impedance and operating point

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

vsupply supply 0 dc {vdd}
venable enable 0 dc 1
imixer mixn mixp dc 0 ac 1
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(inp) v(inn) v(outp) v(outn) v(vcm_bench) vsense_p#branch vsense_n#branch
op

* operating point of the signal path, read by benches/post_ac.py
let cm_out = (v(outp) + v(outn))/2
let cm_ref = v(vcm_bench)
print cm_out cm_ref > op.txt

* every MOSFET under its full name, which post_ac.py joins with the run's netlists
set altshow
show m : vds vdsat > devices.txt

* mixer current of 1 A into inp and out of inn
ac dec 50 100k 1g
wrdata ac.dat v(outp,outn) v(inp,inn) vsense_p#branch vsense_n#branch
.endc
.end
