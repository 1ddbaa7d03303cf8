TICAL fullscale bench: third harmonic of a 1 MHz tone at 0.4 V peak differential output, with the aggressor rippling the rail

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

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
save v(outp) v(outn)

* tone level for 0.4 V peak at this corner and code
ac lin 1 1meg 1meg
let zt = mag(v(outp,outn))
let tone = 0.4 / zt
print zt tone > tone.txt
alter @imixer[sin] = [ 0 $&tone 1meg ]

tran 1n 2u
wrdata fullscale.dat v(outp,outn)
.endc
.end
