TICAL off bench: supply current with en low and the reference current flowing

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

* supply, reference and vcm ramp together; en stays low throughout
.param ramp=100n
.param window_start=1u
.param window_end=1.5u
.csparam window_start = {window_start}
.csparam window_end = {window_end}

* The aggressor is held still. Its ripple current through vsense_tia left a residue of 24 to 54 nA of
* either sign in the window's average (tt, ss_hot, ff_cold, fs_hot), more than the block's own off
* current at every corner but fs_hot.
.param aggressor=0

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
save v(en) v(supply) vsense_tia#branch
alter @ven_bit[dc] = 0
tran 1n $&window_end uic
wrdata off.dat v(en) v(supply) vsense_tia#branch
print window_start window_end > window.txt
.endc
.end
