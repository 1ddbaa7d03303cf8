TICAL startup_slow bench: settling after a 5 us supply ramp

.param ramp=5u
.include benches/startup.inc
.end
