* TICAL bench environment: package, on-chip rail, reference and aggressor
* Each deck sets the bench supply (node supply) and the enable node (1 when powered), which ramps the
* reference, vcm and the att and en pins with the supply.

* package, 0.5 ohm and 1 nH each way
rpkg_vdd supply pkg_vdd 0.5
lpkg_vdd pkg_vdd vdd_chip 1n
rpkg_vss vss_chip pkg_vss 0.5
lpkg_vss pkg_vss 0 1n

* on-chip decoupling
cdecap vdd_chip decap_mid 100p
rdecap decap_mid vss_chip 2

* gain code on the att pins (0 to 3), from a CMOS driver of about 100 ohm, ramped with enable
* The code's bits sit on att0_bit and att1_bit (0 or 1), whose sources a deck may alter to pwl to
* step the code during a transient.
.param code=0
vatt0_bit att0_bit 0 dc {code - 2*floor(code/2)}
vatt1_bit att1_bit 0 dc {floor(code/2)}
batt0 att0_drive 0 v = {vdd}*v(att0_bit)*v(enable)
ratt0 att0_drive att0 100
batt1 att1_drive 0 v = {vdd}*v(att1_bit)*v(enable)
ratt1 att1_drive att1 100

* en pin, high = on, driven as the att pins; a deck may alter en_bit to pwl to turn the block off or on
ven_bit en_bit 0 dc 1
ben en_drive 0 v = {vdd}*v(en_bit)*v(enable)
ren en_drive en 100

* TIA and reference current sensed apart from the aggressor
vsense_tia vdd_chip vdd_tia 0

* reference current and common-mode input, ramped with enable
breference vdd_tia iref i = {20u}*v(enable)
bvcm vcm_bench 0 v = {vcm}*v(enable)
rvcm vcm_bench vcm 10k

* aggressor, two inv_16 into 800 fF at 32 MHz; aggressor=0 holds the clock low
* The drawn switch arrays put several pF of junction between vdd and the virtual grounds, which took the
* first circuit's eight inv_4 into 200 fF from 35 to 6 mV of ripple. Two inv_16 switch the same charge a
* cycle in edges four times as large; more stages add simulation time, not ripple.
.param aggressor=1
vclock clock 0 pulse(0 {aggressor*vdd} 2n 100p 100p 15.525n 31.25n)
rclock clock agg0 50
xagg1 agg0 vss_chip vss_chip vdd_chip vdd_chip agg1 sky130_fd_sc_hd__inv_16
xagg2 agg1 vss_chip vss_chip vdd_chip vdd_chip agg2 sky130_fd_sc_hd__inv_16
cagg1 agg1 vss_chip 800f
cagg2 agg2 vss_chip 800f
