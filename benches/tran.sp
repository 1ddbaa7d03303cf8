TICAL tran bench: 1 MHz transimpedance with the aggressor rippling the rail, and IM3 of two blockers

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

* tones=2 adds a second run with two 200 uA blockers at 20 and 39 MHz in place of the 1 MHz tone
.param tones=1
.param blockers=0
.csparam tones = {tones}

vsupply supply 0 dc {vdd}
venable enable 0 dc 1
imixer mixn mixp dc 0 sin(0 {blockers ? 0 : 100u} 1meg)
iblocker_a mixn mixp dc 0 sin(0 {blockers ? 200u : 0} 20meg)
iblocker_b mixn mixp dc 0 sin(0 {blockers ? 200u : 0} 39meg)
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

* gear, because trapezoidal integration rings point to point on the clock input and the package
.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(vdd_chip) v(vss_chip)
tran 1n 4u
wrdata tran.dat v(outp,outn) v(vdd_chip,vss_chip) v(vdd_chip)
if tones = 2
  alterparam blockers = 1
  reset
  tran 1n 4u
  wrdata tones.dat v(outp,outn)
end
.endc
.end
