TICAL step bench: transimpedance at 1 MHz at every gain code in one run, with each code's noise and quiescent power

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
save v(outp) v(outn) v(vdd_tia) vsense_tia#branch

* the codes follow each other in one run, so the steps share every device and mismatch draw
foreach code 0 1 2 3
  alterparam code = $code
  reset
  op
  let power = v(vdd_tia) * vsense_tia#branch
  print power > power_{$code}.txt
  ac dec 10 1meg 2meg
  wrdata zt_{$code}.dat v(outp,outn)
  noise v(outp,outn) imixer dec 10 1meg 2meg
  * the spectrum is the plot before the integrated noise
  setplot previous
  wrdata noise_{$code}.dat inoise_spectrum
end
.endc
.end
