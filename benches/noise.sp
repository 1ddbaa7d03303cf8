TICAL noise bench: input-referred current noise against the mixer source

.include cells/tical.spice
.include cells/tical_core.spice
.include benches/supply.inc
.include benches/mixer.inc

* KLU breaks .noise, so this deck keeps the sparse solver
.option sparse

vsupply supply 0 dc {vdd}
venable enable 0 dc 1
imixer mixn mixp dc 0 ac 1
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(outp,outn) imixer dec 20 100k 10meg
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
