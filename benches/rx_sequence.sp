TICAL receiver sequence record: power-up, en low and en high with the LO running throughout, or the en cycle from the operating point with en low

* start_off = 0: every node at 0 V, supplies ramped with en high, en low at off_at and high again at on_at.
* start_off = 1: the operating point with en low and the supplies up, en high at on_at and low again at
* off_at, so that every node starts at its off level.
.param start_off=0
.param ramp=20n
.param off_at=500n
.param on_at=900n
.param run_end=1.6u
.param en_edge=1n

.include benches/rx_sequence.inc
.end
