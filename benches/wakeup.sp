TICAL wakeup bench: settling after en rises, with the supply, reference and vcm already up

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

* supply, reference and vcm ramp together with en low, and en rises once the block is off
* The bias nodes reach their off rails within tens of ns and the outputs reach vdd within 0.3 us of the
* ramp's end. The run goes on for twice the 1 us limit after en rises, so that a drift shows.
.param ramp=100n
.param en_at=1u
.param edge=1n
.param run_end=3u
.csparam en_at = {en_at}
.csparam en_end = {en_at + edge}
.csparam run_end = {run_end}

vsupply supply 0 pwl(0 0 {ramp} {vdd})
venable enable 0 pwl(0 0 {ramp} 1)
imixer mixn mixp dc 0
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

* gear, because trapezoidal integration rings point to point on the clock input and the package
.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(vcm) v(en)
alter @ven_bit[pwl] = [ 0 0 $&en_at 0 $&en_end 1 ]
tran 1n $&run_end uic
wrdata wakeup.dat v(outp) v(outn) v(vcm) v(en)
print en_at run_end > timing.txt
.endc
.end
