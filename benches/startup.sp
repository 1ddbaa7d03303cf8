TICAL startup bench: settling after a 100 ns supply ramp, and supply power

.param ramp=100n
.include benches/startup.inc
.end
