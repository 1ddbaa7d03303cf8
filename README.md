# TICAL

TICAL is a fully differential baseband transimpedance amplifier in SKY130 for
the current-mode receiver of a 2.4 GHz IoT radio. It takes the passive mixer's
output current into two virtual-ground nodes and gives 66 dBohm (2 kohm
differential) over 10 MHz, with a low input impedance at 20 MHz and above,
where blockers sit. A two-stage Miller op-amp with a cascoded nfet_01v8_lvt
input pair closes the loop through about 1 kohm and 8 pF per side. The input
pair is sized from a layout-aware scalable device model, whose extrinsic
gate-drain, gate-source and drain-source capacitances are fitted to extracted
layouts of the device (Gu, Xu and Liu, "Physical design optimization of
MOSFETs for millimeter wave and sub-millimeter wave circuits", Section 2).
Two static CMOS pins, att0 and att1, step the transimpedance down to 60, 54
and 48 dBohm for strong signals by switching feedback legs in beside Rf,
and the op-amp's Miller capacitance grows with the code. A third pin, en,
turns the amplifier off between packets and wakes it within 0.2773 us.
The op-amp and its CMFB are drawn as one core, `tical_core`, and the
feedback networks with their switches as `tical_feedback`; sign-off
simulates the extractions of both. A Verilog-A model of the op-amp, fitted
to the extracted core at every corner, carries the long records. The
datasheet, `doc/datasheet.md`, holds every figure with its limit, worst
corner, source and plot. Two TICAL channels behind a quadrature passive
mixer with its LO drivers form the receiver baseband `tical_rx`
(Receiver baseband, below).

```
 i -> inp --+-----------------+        +--> outp -> next stage (1 pF)
            |   tical_ota     |--------+
            |   stage 1       |
            |   Miller        |--------+
 i <- inn --+   stage 2       |        +--> outn -> next stage (1 pF)
            +-----------------+
                 ^ cmc
                 +-- cmo <- tical_cmfb (DDA) <- average of outp, outn; vcm
 tical_core:      tical_ota and tical_cmfb, drawn by make core; 0.8 pF more Miller
                  capacitance a side at codes 2 and 3
 tical_feedback:  outn --Rf||Cf-- inp     outp --Rf||Cf-- inn, drawn by make feedback
                  legs 1, 2, 3 (1, 2, 4 slices of 939 ohm || 1 pF), each through
                  a pfet_01v8_lvt switch at inp or inn, gates en1_b en2_b en3_b
 tical_gain:      att0, att1 -> en1_b en2_b en3_b (legs), en3 (sinks)
 tical_sink:      1.15 mA more from each of outp, outn to vss at code 3
 tical_bias:      iref, vcm -> vbn vbcn vbp vbn2; en low pulls each to its off rail
```

| pin | direction | function |
|---|---|---|
| inp, inn | input | virtual grounds at 0.9 V; the mixer's current enters inp and leaves inn |
| outp, outn | output | differential output, common mode at vcm, for a 1 pF next stage |
| vcm | input | output common-mode reference, 0.9 V |
| iref | input | 20 uA bias reference current, from vdd into the pin |
| att0, att1 | input | gain code, static CMOS: code = 2 att1 + att0, and code n gives 66 - 6n dBohm (1000 / 2^n ohm a side) |
| en | input | enable, static CMOS, high = on; low turns the bias off and holds both outputs at vdd |
| vdd, vss | supply | 1.62 to 1.98 V |

![tical_core as drawn by make core](doc/tical_core.png)
![tical_feedback as drawn by make feedback](doc/tical_feedback.png)

## Results

The extracted column comes from one `signoff run signoff/tical.toml` with
Magic's capacitance extraction of the drawn core and of the drawn feedback
networks (`make extract`, each transistor's fingers merged), beside the
schematic bias block, gain decoder, code-3 sinks and aggressor. The
schematic column comes from `signoff sim signoff/tical.toml ac noise loop
step --schematic` at the same corners. Both give the worst of the five
corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high),
ss_hot (1.62 V, 85 C, res and cap high), ff_cold (1.98 V, -40 C, res and
cap low) and fs_hot (process fs, 1.98 V, 85 C, res and cap high). The
locked rows are judged at code 0 (att0 and att1 low). The figures come
from the last `make check` on a clean clone, in which `signoff run` ended
SIGNOFF PASS on `signoff/tical_core.toml` and `signoff/tical_feedback.toml`
but SIGNOFF FAIL on `signoff/tical.toml`: the receiver's rx run at ff_cold
had not finished within its 20-minute time-out while every bench ran side
by side, so the rx rows have no ff_cold figure and the planted fault
swapped_lo_phases could not be judged. Every other row of that run was met.
The bench's time-out is now 45 minutes; `make check` has not been run
again since.
`signoff/pending` lists what is not built yet (the drawn bias, decoder,
sinks, mixer, LO drivers and gate bias, the two macros and the mixer's
planned layout fault), a note on the plan's switch width, and
the sequence record's unsettled wake-up at fs_hot (below, "Modes"); it holds no unmet figure at a locked corner. signoff's own table words
every row as "met on the schematic", because the bias block, the decoder
and the sinks stay schematic. The two model rows come from the model bench
of the same run, which fits the model to the extracted core at each corner.

| row | limit | tt, extracted | worst, extracted | worst, schematic |
|---|---|---|---|---|
| transimpedance at 1 MHz | 64 to 68 dBohm | 66.14 | 64.57 to 67.49 | 64.57 to 67.49 |
| -3 dB bandwidth | at least 10 MHz | 17.03 | 12.8 | 13.68 |
| input impedance at 20 MHz | at most 200 ohm | 91.29 | 113.2 | 108.3 |
| input impedance, drawn core's own configuration | at most 200 ohm | 93.9 | 117 | not run |
| supply rejection at 1 MHz, worst of 30 mismatch samples | at least 45 dB | 64.02 | tt only | not run |
| input noise at 1 MHz, Rg excluded (see below) | at most 12 pA/rtHz | 7.661 | 8.536 | 8.535 |
| differential phase margin | at least 55 deg | 70.49 | 66.29 | 73.17 |
| common-mode phase margin | at least 45 deg | 54.17 | 51.55 | 58.11 |
| supply power | at most 9 mW | 7.688 | tt only | not run |
| transimpedance from a transient with supply ripple | 64 to 68 dBohm | 66.14 | 64.57 to 67.49 | not run |
| start-up settling after a 100 ns supply ramp | at most 5 us | 0.2336 | 0.2336 | not run |
| start-up settling after a 5 us ramp (own row) | at most 5 us | 0 | 0 | not run |
| output common-mode error (own row) | at most 50 mV | 0.6338 | 4.435 | 4.435 |
| common-mode error at 1.62 V and 1.98 V (own row) | at most 10 mV | 2.08 at 1.62 V | 4.435 | 4.435 |
| common-mode error, worst of 30 mismatch samples (own row) | at most 35 mV | 7.932 | tt only | not run |
| differential offset, worst of 30 mismatch samples (own row) | at most 25 mV | 6.696 | tt only | not run |
| input device and cascode headroom (own row) | at least 100 mV | 174.7 | 154.1 | 154.1 |
| tail headroom (own row) | at least 50 mV | 139.1 | 105.8 | 105.8 |
| load, sink, driver and source headroom (own row) | at least 100 mV | 400 | 226.5 | 226.5 |
| chip vdd ripple against board ground (own row) | at least 20 mV | 22.03 | tt only | not run |
| model against transistors, \|Zt\| from 100 kHz to 20 MHz (model) | at most 1 dB | 0.01379 | 0.02274 | not run |
| IM3 at 1 MHz, two 200 uA blockers (stretch, model) | at most -60 dBc | -64.38 | -60.42 | not run |

The noise row comes from ngspice's .noise, which leaves the input pair's gate
resistance out. `make size` estimates it at 23 ohm a gate (met1-strapped
gates, res high), which adds about 1.44 pA/rtHz in quadrature at ss_hot
(the datasheet gives the sum).

The stretch row IM3 is met at every corner on the model, -60.42 dBc at
worst. Power is limited at typical only; over the fourteen crossings of
the supply, temperature and process ranges (`make crossings`, schematic
bias, decoder, sinks, mixer, LO drivers and gate bias beside the extracted
core and feedback networks) it is highest at fs, 1.98 V and -40 C with
9.21 mW, and the LO power, also limited at typical only, reaches 7.88 mW at
ff, 1.98 V, 85 C; these two are the only rows that read over their
typical-corner limits there. Every other TIA and receiver row holds at
every crossing: the differential margin at codes 1 to 3 is at least
60.4 deg and the common-mode margin at least 46.2 deg, since the core
switches 0.8 pF more Miller capacitance in at codes 2 and 3; the largest
step error is 0.384 dB, since the slices were cut from 986 to 939 ohm; the
conversion is at least 55.58 dBohm (ss, 1.62 V, 85 C, low passives) and
the overlap at most 8.81 ps (sf, 1.98 V, -40 C, high passives), since the
switches went to 32 um and the LO chain was sized again; the receiver's
power-up oxide is at most 1.515 V and its common mode ready within
317 ns; the gate bias's loops keep 52.96 and 48.84 deg (`doc/design_notes.rst`,
"Code-2 and code-3 margin, fourth attempt", "Gain step at sf, -40 C,
1.98 V" and "Conversion at slow 1.62 V and overlap at cold 1.98 V").

The technique's result, from `make technique`, which draws, extracts and
simulates the pair that `make size` chooses beside the pair that the same
search chooses with the fitted layout terms and Rg set to zero (Zin at
20 MHz in ohm, predicted by `make size` for the drawn core and measured on
the extraction; noise at 1 MHz and ss_hot in pA/rtHz, from .noise on the
extraction and with 4kTRg added):

| search | pair, L 0.5 um | Rg | Zin ss_hot, predicted / extracted | Zin fs_hot, predicted / extracted | noise / with Rg |
|---|---|---|---|---|---|
| layout-aware | 24 x 4.835 um | 23 ohm | 115.0 / 113.2 | 114.5 / 113.0 | 8.54 / 8.66 |
| core model only | 32 x 3.625 um | 18 ohm | 115.3 / 113.4 | 114.7 / 113.2 | 8.54 / 8.63 |

The two drawn pairs differ by 0.3 ohm, because the device's own extrinsic
capacitance is small beside its intrinsic input capacitance. What the
layout-aware model buys is the met1 gate strap: with the gate bar strapped
in li1 alone, Eq. (3) gives 587 ohm, which its Rg term refuses against the
noise budget and which would take the ss_hot noise to about 11.2 pA/rtHz,
while a search without Rg cannot tell the two straps apart. The prediction
reads 1.6% over the extraction at ss_hot. Its layout loss is 8.6 ohm there
against a measured 4.8 ohm, now that the measurement also holds the drawn
feedback networks, whose 0.4 pF from each input to the opposite output the
prediction leaves out (`doc/design_notes.rst`, "Technique").

### Gain step

The gain-step rows are the project's own and hold codes 1 to 3 to the
specification's limits; code 0 is judged by the rows above. Each line
gives the worst of the five corners from the same sign-off run (extracted
core and feedback networks). The datasheet's gain-step section adds the
transimpedance, noise and power of each code from the step bench. Noise at
codes 2 and 3 is over the 12 pA/rtHz that the specification sets for code
0, because the feedback resistance's own noise current grows as it falls
(4kT/R), and code 3 takes more than 9 mW for its class-A sinks (review
case H3). At codes 2 and 3 the leg-2 enable also switches 0.8 pF more
Miller capacitance into each side of the op-amp through a transmission
gate, because the legs raise the loop's feedback factor at crossover by
about half.

| code | bandwidth (MHz) | Zin at 20 MHz (ohm) | phase margin, dm / cm (deg) | HD3 at 0.4 V peak (dBc) |
|---|---|---|---|---|
| 0 | 12.8 | 113.2 | 66.29 / 51.55 | -81.66 |
| 1 | 25.13 | 85.87 | 63.03 / 51.29 | -73.14 |
| 2 | 43.25 | 82.32 | 70.38 / 57.35 | -58.82 |
| 3 | 66.12 | 50.16 | 69.32 / 62.04 | -62.51 |

The largest step error against 6 dB is 0.2623 against a limit of
0.5 dB (row `gain_step`). A change from code 0 to 3 with a full-scale tone
running settles in at most 0.03212 us and the change back
in at most 0.0631 us, against 1 us. The Verilog-A model
is fitted at code 0 and does not follow the switched Miller capacitance, so
its code-3 |Zt| differs from the transistors' by up to about 0.16 dB (model
bench record `zt_error_code3_db`, printed, no row). The drawn feedback
networks' own configuration holds the step within 0.5 dB at tt, ss_cold
and ff_cold. Its extraction carries the wiring's capacitance but not its
resistance, because signoff's resistance extraction of the block fails
("Magic wrote an unknown node, 0"); a hand run of Magic's RC extraction at
tt raised the transimpedance by 0.26 to 0.55 dB over the codes and gave a
step error of 0.12 dB on the block drawn for the first cut of the circuit,
with Rf's switch still in; the final block was not run that way
(`doc/design_notes.rst`, "Drawing the feedback networks").

## Receiver baseband

TICAL is also the baseband of a quadrature current-mode receiver,
`tical_rx`. The low-noise transconductor's RF current enters a
double-balanced passive mixer whose eight switches are driven by four 25%
LO phases at 2.4 GHz, and two TICAL channels, I and Q, take its baseband
current. The switches are nfet_01v8_lvt devices of 32/0.15 um at the TIAs'
0.9 V input common mode, so their gates are AC-coupled from the LO drivers
and held at vlo, 1.222 vcm (about vcm + 0.2 V), through a bias resistor.
Each driver is a NAND of its lo pin and en followed by an inverter, sized
so that the gate falls faster than it rises. Each baseband node carries
5 pF. The mixer, the LO drivers and the bias are schematics with estimated
wire loads; the TIA cores and feedback networks are simulated from their
extractions.

```
            lo0..lo3 (25%, from the radio's LO divider), en
               |
          tical_lo x4: NAND(lo, en), inverter -> Cc -> gates, Rb to vlo
               |                                       ^
 rfp, rfn --> tical_mixer (8 switches, 4 x 5 pF)       tical_lobias: vlo = 1.222 vcm, at most
               |                                       1.294 times the mixer nodes' average
               |--> ip, in --> tical (I) --> outip, outin
               |--> qp, qn --> tical (Q) --> outqp, outqn
```

| pin | direction | function |
|---|---|---|
| rfp, rfn | input | RF current from the transconductor, AC-coupled; phase k joins rfp to ip, qp, in and qn in turn |
| lo0, lo1, lo2, lo3 | input | 25% LO phases at 0, 90, 180 and 270 degrees, 0 to vdd_lo, from the LO divider |
| att0, att1 | input | gain code of both channels, as for tical |
| en | input | enable of both channels, the gate bias and the four LO drivers, static CMOS, high = on |
| vcm | input | output common-mode reference of both channels and the reference of vlo, 0.9 V |
| iref_i, iref_q | input | 20 uA bias reference of the I and Q channel, from vdd into the pin |
| iref_lo | input | 20 uA reference of the gate bias, from vdd into the pin |
| outip, outin | output | I channel's differential output |
| outqp, outqn | output | Q channel's differential output |
| vdd, vss | supply | the TIAs' and the bias's supply, 1.62 to 1.98 V |
| vdd_lo, vss_lo | supply | the LO drivers' own supply, on its own package pins |

The receiver rows are the project's own and run at gain code 0. Each
figure is the worst of the five corners from `signoff run
signoff/tical.toml`, with the TIA core and feedback networks extracted and
the mixer, LO drivers and bias as schematics. In the last run the rx
bench's ff_cold run timed out (Results, above), so the rx rows' worst
figures are of tt, ss_cold, ss_hot and fs_hot only, read from their run
folders. The short receiver bench
(`rx`) runs one 170 ns transient a corner with the LO running and two
100 uA tones at LO + 10 and LO + 20 MHz; the loop and noise benches hold
phase 0's switches on and the others off.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| conversion at LO + 10 MHz, I and Q | 55.5 to 61.5 dBohm | 57.26 | 57.04 | rx |
| I and Q phase, signed | 89 to 91 deg | 90.03 | 90.03 to 90.12 | rx |
| I and Q gain | within 0.1 dB | 0.0003432 | 0.0003432 to 0.01273 | rx |
| gate time above vcm + 0.6 V | 20 to 27% of the period | 24.14 | 22.16 to 24.14 | rx |
| neighbouring gates both above vcm + 0.5 V | at most 10 ps | 1.941 | 2.569 | rx |
| gate to source or drain of any switch, from the LO's start | at most 1.98 V | 1.721 | 1.911 | rx |
| LO power from vdd_lo | at most 6 mW at tt | 5.917 | tt only | rx |
| output common-mode error with the LO running | at most 10 mV | 0.7238 | 4.557 | rx |
| differential phase margin, mixer attached | at least 55 deg | 64.65 | 61.37 | rx_loop |
| common-mode phase margin, mixer attached | at least 45 deg | 56.33 | 53.81 | rx_loop |
| input noise at the RF port at 1 MHz, estimate referred through the mixer (stretch, no limit) | none | 12.54 | 13.67 | rx_noise |

The oxide figures, here and under Modes, hold with each lo pin driven
through 100 ohm with 50 ps edges from 20 to 80%, referred to the board's
ground, with the transconductor as 1 kohm and 0.3 pF a side to ground
through 10 pF, and with vss_lo meeting vss only through the package. With
a transconductor that has no resistive path to ground, the switches' oxide
at the LO's start goes above 1.98 V at fs_hot, and further with a stiffer
and faster LO drive of 50 ohm with 50 ps full-swing edges from vss_lo.

The LO power is printed at every corner and reaches about 7.7 mW at fs_hot,
where the specification sets no limit. The noise figure is an estimate:
ngspice has no periodic noise, so it leaves out the noise that the LO folds
in. The held switch passes the current with a gain near 1 where the
switching mixer converts with sqrt(2)/pi, so the bench refers its output
noise through that conversion and prints the held figure beside it. The
held source is 2 kohm where the switching mixer presents about 0.8 kohm,
which the estimate does not correct.

The three records of `make rx-record` below (outside CI, transistor level,
the gate bias, drivers and mixer as schematics beside the extracted core
and feedback networks) were rerun on the present circuit. The full-scale
record ran 11 of its 16 runs before it was stopped to leave the machine
to the sign-off run; the five missing runs (codes 2 and 3 at ss_cold, code
3 at ss_hot) read failed in its file.

| record | limit | result | run |
|---|---|---|---|
| IM3 at 1 MHz, two 200 uA blockers at LO + 20 and LO + 39 MHz against a 200 uA wanted tone | at most -60 dBc | -67.45 dBc worst (ss_cold, Q), five corners | `doc/rx_blockers_record.csv` |
| image rejection, worst of 10 mismatch samples at tt, at LO + 10 and LO + 20 MHz | at least 30 dB | 51.19 dB | `doc/rx_image_record.csv` |
| HD3 at 0.4 V peak output, codes 0 and 1, ss_hot and ss_cold | at most -40 dBc | -63.61 dBc (code 0, ss_cold) and -58.95 dBc (code 1, ss_hot) | `doc/rx_fullscale_record.csv` |
| RF current with HD3 at -40 dBc, every code, ss_hot and ss_cold | printed | 2.35 mA peak at code 0, ss_hot; at codes 1 and 2 HD3 grows only 3 to 4 dB per 6 dB between the two levels, so the line reaches -40 dBc only at 5.7 to 53 mA, far beyond the 1.6 mA level; at code 0, ss_cold, HD3 falls as the level rises and gives no such level | `doc/rx_fullscale_record.csv` |

At the crossings that missed before, `make crossings` on the present
circuit (rx, rx_loop, rx_bias, rx_guard and rx_startup at all fourteen)
gives 55.58 dBohm of conversion at ss, 85 C, 1.62 V with low passives
(55.93 at ss, -40 C, 1.62 V), 8.81 ps of overlap at sf, -40 C, 1.98 V
with high passives and 7.67 ps there with low passives, and at most
1.912 V of oxide in the running receiver, also at sf, -40 C, 1.98 V with
high passives (`doc/design_notes.rst`, "Conversion at slow 1.62 V and
overlap at cold 1.98 V").

## Modes

With en low, TICAL's bias block pulls every bias node to its off rail and
takes the reference current to vss through a switch of its own, and two
small pull-ups hold the outputs, and through Rf the inputs, at vdd. In the
receiver, each LO driver's first stage holds its coupling capacitor's
driven plate low and `tical_lobias` holds vlo, and so the switch gates, at
vcm while the lo pins keep running: the gates sit vdd - vcm below the
mixer nodes. When en rises, each channel wakes as it starts from a supply
ramp, and the gates restart from vcm while the channel comes down from
vdd. At power-up with the LO running from the start, the TIAs' common
mode leads vlo, and the oxide stays that of the settled receiver. A guard
loop in `tical_lobias` holds vlo at or below 1.294 times the mixer nodes'
sensed average, so that the gates' swing follows a channel that is still
low; its own bench holds the four nodes at 0.7 V.

| mode | row | limit | tt | worst | bench |
|---|---|---|---|---|---|
| off, tical alone | `off_current`, beyond the 20 uA reference | at most 1 uA at tt | 0.01443 | 0.6985 (printed) | off |
| wake-up, tical alone | `wakeup`, from en's edge until settled as in the start-up row | at most 1 us | 0.2773 | 0.2773 | wakeup |
| off, receiver | `rx_off_current`, from vdd and from vdd_lo beyond the references, the larger | at most 1 uA at tt | 0.05003 | -0.7769 to 1.182 (printed) | rx_off |
| power-up, receiver | `rx_startup_oxide`, gate to source or drain of any switch from 0 V | at most 1.98 V | 1.424 | 1.545 | rx_startup |
| power-up, receiver | `rx_startup_ready`, the mixer nodes' average within 100 mV of vcm | at most 350 ns | 261.9 | 308 | rx_startup |
| any, receiver | `rx_bias_pm`, tical_lobias's loop broken at vlo_s | at least 45 deg | 58.76 | 57.43 | rx_bias |
| any, receiver | `rx_guard_pm`, the guard loop broken at vlo_s, mixer nodes at 0.7 V | at least 45 deg | 53.03 | 52.38 | rx_guard |
| any, receiver | `rx_guard_ratio`, vlo over the mixer nodes' average at 0.7 V | at most 1.33 | 1.308 | 1.311 | rx_guard |

The off and wake-up benches on tical alone start from 0 V with en low; the
receiver's off bench starts from its operating point with en low and
averages the last 24 LO periods of 20 ns at 1 ps steps; the power-up bench
ramps the supplies in 20 ns with en high and the lo pins running from the
start, for 400 ns. The whole sequence with the LO running throughout is a
record of `make rx-record`, `doc/rx_sequence_record.csv`: power-up, en low
and en high again, and the en cycle from the operating point with en low,
at tt, ss_cold and fs_hot. Run in full on the present circuit (the gate bias, drivers and mixer as schematics beside the extracted core and feedback networks), it gives at most 1.550 V of oxide in every phase of the six runs (fs_hot, en's rise from the off state), and a wake-up after en's rise of 0.271 us at tt and 0.302 to 0.336 us at ss_cold. At fs_hot the outputs' common mode carries ripple at four times the LO, the mixer's commutation (9.6 GHz, 6.8 mV amplitude), and never stays within the 10 mV band of the wake-up row, so the record reads both fs_hot wake-ups as unsettled failures; `signoff/pending` lists them.

The review of the enable as built found that when en rose with the LO
running, the gates' low level fell below 0 V while the mixer nodes were
still at vdd (review case Q1, about 2.0 to 2.4 V of gate to drain in the
reviewer's scratch deck). Holding the outputs at vss while off instead
cost 145 uA of leakage at fs_hot and was dropped; `tical_lobias` now holds
vlo at vcm while off, and its error amplifiers slew faster, so that vlo
dips no lower than 0.75 V while its pass device comes on. Scratch runs of
the en cycle then gave 1.27 V at tt and 1.51 V at fs_hot over en's rise,
against 1.87 V with vlo held at vcm alone (`doc/design_notes.rst`, "Gates
at vss while off").

## Commands

```
make          # set-up, device fit, pair sizing, the drawn core and feedback networks and every bench at typical, with a table of figures
make check    # tests, build from source, signoff run on every configuration, the pending list
```

Both install the Python packages they need (numpy, scipy, gdstk, matplotlib,
pytest) on a fresh machine. They need ngspice, Magic, OpenVAF, the SKY130
kit under `$PDK_ROOT` and the sign-off command `signoff` on the PATH, and stop with a
message naming whatever is missing. On this machine (8 cores), that `.ci/run` on a clean clone with an empty HOME took 55 minutes, against the 30 minutes aimed at, and failed as above. Other targets are `make fit` (draw,
extract and fit the device model), `make size` (gm/ID tables, the pair
sizing, its Zin prediction and the fitted-against-extracted check into
`build/size/`), `make size-core` (the same search with the layout terms
and Rg set to zero, into `build/size_core/`), `make
pair` (copy a new sizing into `cells/tical_pair.spice`), `make core` (draw
`build/gds/tical_core.gds` and `doc/tical_core.png`), `make feedback` (draw
`build/gds/tical_feedback.gds` and `doc/tical_feedback.png`), `make extract`
(Magic's extraction of the core and of the feedback networks with each
transistor's fingers merged), `make typical` (every bench at tt), `make
crossings` (the crossing corners, outside CI),
`make model` (compile `model/tical.va` with OpenVAF into `build/model/`),
`make model-gm1` (the model's fitted gm1 against the sizing's, the check
behind one planted fault), `make im3-record` (IM3 against blocker level on
the model at every corner into `doc/im3_record.csv`, outside CI), `make
rx-record` (the receiver's power-up and en sequence, IM3, image-rejection
and full-scale records at transistor level into `doc/rx_*_record.csv`,
outside CI), `make
technique` (the chosen pair and the pair sized without the layout terms,
both drawn, extracted and simulated, into `doc/technique_record.csv`, outside
CI) and `make datasheet` (`doc/datasheet.md` and its plots from the last
sign-off runs, after `make check` and `make crossings`).

## Sign-off

`signoff` is the project's sign-off tool and must be installed. It judges
every row of the specification and of the project's own rows from the
project's benches at the five corners, and DRC, LVS and extraction of the
drawn core and feedback networks. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make check` prints. The specification's limits
are kept in `signoff/tical.limits.toml` and `signoff/tical_core.limits.toml`,
unchanged copies of the locked files; `signoff/tical_feedback.limits.toml`
holds the project's own limits for the drawn feedback networks.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `tical_pair.spice` is written by `make size` |
| benches/ | ngspice testbenches, their measurement scripts, the model bench and the crossing corners |
| model/ | the Verilog-A op-amp and the top level that puts it beside the feedback networks |
| flow/ | the device drawing, extraction, fit and sizing flow, the row engine that draws the core and the feedback networks, and the finger merge |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet and its plots, design review, design notes, the IM3 and technique records and the layout plots, which `make core` and `make feedback` draw |
