TICAL codechange bench: settling after the gain code steps from 0 to 3 and back, under a full-scale 1 MHz tone

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

* Both steps fall on a peak of the tone, where the output must move furthest. Each is followed by
* 2 us before the next, and post_codechange.py fits the new steady waveform over the second of them.
.param up_at=0.25u
.param down_at=2.25u
.param run_end=4.25u
.param edge=2n
.csparam up_at = {up_at}
.csparam down_at = {down_at}
.csparam run_end = {run_end}
.csparam edge = {edge}

vsupply supply 0 dc {vdd}
venable enable 0 dc 1
imixer mixn mixp dc 0 ac 1 sin(0 100u 1meg)
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

* gear, because trapezoidal integration rings point to point on the clock input and the package
.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(vcm) v(att0) v(att1)

* The aggressor is held off. With the first chain of eight inv_4 it made the run four times longer
* and moved neither figure by 1 ns at tt.
alterparam aggressor = 0
reset

* both bits rise together for code 3 and fall together for code 0; the ac below sees code 0
let up_end = up_at + edge
let down_end = down_at + edge
alter @vatt0_bit[pwl] = [ 0 0 $&up_at 0 $&up_end 1 $&down_at 1 $&down_end 0 ]
alter @vatt1_bit[pwl] = [ 0 0 $&up_at 0 $&up_end 1 $&down_at 1 $&down_end 0 ]

* tone level for 0.4 V peak at code 0
ac lin 1 1meg 1meg
let zt = mag(v(outp,outn))
let tone = 0.4 / zt
print zt tone > tone.txt
alter @imixer[sin] = [ 0 $&tone 1meg ]

tran 1n $&run_end
wrdata codechange.dat v(outp,outn) v(outp) v(outn) v(vcm) v(att0) v(att1)
print up_at down_at run_end > timing.txt
.endc
.end
