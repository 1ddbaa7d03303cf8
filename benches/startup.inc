* TICAL start-up bench body: settling from an all-zero start, and supply power
* The deck sets the ramp time (ramp) before including this file. The run goes on for 6 us after the ramp.

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

* supply, reference and vcm ramp together
vsupply supply 0 pwl(0 0 {ramp} {vdd})
venable enable 0 pwl(0 0 {ramp} 1)
imixer mixn mixp dc 0
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

* gear, because trapezoidal integration rings point to point on the clock input and the package
.option method=gear

.csparam ramp_end = {ramp}
.csparam run_end = {ramp + 6u}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(vcm) v(supply) vsense_tia#branch
tran 1n $&run_end uic
wrdata startup.dat v(outp) v(outn) v(vcm) v(supply) vsense_tia#branch
print ramp_end run_end > ramp.txt
.endc
