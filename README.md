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
and 48 dBohm for strong signals by switching feedback legs in beside Rf.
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
 tical_core:      tical_ota and tical_cmfb, drawn by make core
 tical_feedback:  outn --Rf||Cf-- inp     outp --Rf||Cf-- inn, drawn by make feedback
                  legs 1, 2, 3 (1, 2, 4 slices of 939 ohm || 1 pF), each through
                  a pfet_01v8_lvt switch at inp or inn, gates en1_b en2_b en3_b
 tical_gain:      att0, att1 -> en1_b en2_b en3_b (legs), en3 (sinks)
 tical_sink:      1.15 mA more from each of outp, outn to vss at code 3
 tical_bias:      iref, vcm -> vbn vbcn vbp vbn2
```

| pin | direction | function |
|---|---|---|
| inp, inn | input | virtual grounds at 0.9 V; the mixer's current enters inp and leaves inn |
| outp, outn | output | differential output, common mode at vcm, for a 1 pF next stage |
| vcm | input | output common-mode reference, 0.9 V |
| iref | input | 20 uA bias reference current, from vdd into the pin |
| att0, att1 | input | gain code, static CMOS: code = 2 att1 + att0, and code n gives 66 - 6n dBohm (1000 / 2^n ohm a side) |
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
locked rows are judged at code 0 (att0 and att1 low). `signoff run` ends
SIGNOFF PASS on all three configurations, `signoff/tical.toml`,
`signoff/tical_core.toml` and `signoff/tical_feedback.toml`.
`signoff/pending` lists the drawn receiver macro, which is not built yet
(its blocks are schematics), and one figure unmet at crossings outside the
locked corners (below); it holds no unmet figure at a locked corner. signoff's own table words
every row as "met on the schematic", because the bias block, the decoder
and the sinks stay schematic. The two model rows come from the model bench
of the same run, which fits the model to the extracted core at each corner.

| row | limit | tt, extracted | worst, extracted | worst, schematic |
|---|---|---|---|---|
| transimpedance at 1 MHz | 64 to 68 dBohm | 66.14 | 64.57 (ff_cold) to 67.49 (ss_hot) | 64.57 to 67.49 |
| -3 dB bandwidth | at least 10 MHz | 17.0 | 12.8 (ss_hot) | 13.7 (ss_hot) |
| input impedance at 20 MHz | at most 200 ohm | 89.9 | 111.6 (ss_hot) | 108.0 (ss_hot) |
| input impedance, drawn core's own configuration | at most 200 ohm | 92.5 | 115.4 (ss_hot) | not run |
| supply rejection at 1 MHz, worst of 30 mismatch samples | at least 45 dB | 66.1 | tt only | not run |
| input noise at 1 MHz, Rg excluded (see below) | at most 12 pA/rtHz | 7.66 | 8.54 (ss_hot) | 8.54 (ss_hot) |
| differential phase margin | at least 55 deg | 69.9 | 65.6 (ff_cold) | 73.1 (ff_cold) |
| common-mode phase margin | at least 45 deg | 53.8 | 51.1 (ff_cold) | 58.1 (ff_cold) |
| supply power | at most 9 mW | 7.69 | tt only | not run |
| transimpedance from a transient with supply ripple | 64 to 68 dBohm | 66.14 | 64.57 (ff_cold) to 67.49 (ss_hot) | not run |
| start-up settling after a 100 ns supply ramp | at most 5 us | 0.23 | 0.23 (tt) | not run |
| start-up settling after a 5 us ramp (own row) | at most 5 us | 0 | 0 (every corner) | not run |
| output common-mode error (own row) | at most 50 mV | 0.6 | 4.4 (ss_cold) | 4.4 (ss_cold) |
| common-mode error at 1.62 V and 1.98 V (own row) | at most 10 mV | 2.1 at 1.62 V | 4.4 (ss_cold, 1.62 V) | 4.4 (ss_cold, 1.62 V) |
| common-mode error, worst of 30 mismatch samples (own row) | at most 35 mV | 11.8 | tt only | not run |
| differential offset, worst of 30 mismatch samples (own row) | at most 25 mV | 8.8 | tt only | not run |
| input device and cascode headroom (own row) | at least 100 mV | 175 | 154 (ss_cold) | 154 (ss_cold) |
| tail headroom (own row) | at least 50 mV | 139 | 106 (ss_cold) | 106 (ss_cold) |
| load, sink, driver and source headroom (own row) | at least 100 mV | 400 | 227 (fs_hot) | 227 (fs_hot) |
| chip vdd ripple against board ground (own row) | at least 20 mV | 22.8 | tt only | not run |
| model against transistors, \|Zt\| from 100 kHz to 20 MHz (model) | at most 1 dB | 0.005 | 0.009 (ss_hot) | not run |
| IM3 at 1 MHz, two 200 uA blockers (stretch, model) | at most -60 dBc | -64.8 | -60.7 (fs_hot) | not run |

The noise row comes from ngspice's .noise, which leaves the input pair's gate
resistance out. `make size` estimates it at 23 ohm a gate (met1-strapped
gates, res high), which adds about 1.44 pA/rtHz in quadrature, so 8.54
becomes about 8.66 pA/rtHz at ss_hot.

The stretch row IM3 is met at every corner, on the model and on the
transistors alike, but by less than before the gain step: -60.7 dBc on the
model and -60.9 dBc on the transistors at fs_hot (-61.9 on both before).
Power is limited at typical only. Over the crossings of the supply,
temperature and process ranges (`make crossings`) it is highest at fs,
1.98 V and -40 C with 9.21 mW. The differential phase margin at gain codes
2 and 3 misses 55 deg at five crossings with low passives, 51.5 deg at
worst (ff, 1.98 V, 85 C), and stands in `signoff/pending` with the three
attempts made; every locked corner keeps at least 56.5 deg. The three
crossings that the receiver's review added also give a gain step error of
0.551 dB at sf, -40 C, 1.98 V with low passives, against 0.5 dB (0.109 dB
at worst over the locked corners), which stands in `signoff/pending` too.
Every other TIA row holds at every crossing; the receiver's crossings are
below. `doc/design_notes.rst` keeps the crossing tables ("Crossings of the
gain step", "Receiver baseband").

The technique's result, from `make technique`, which draws, extracts and
simulates the pair that `make size` chooses beside the pair that the same
search chooses with the fitted layout terms and Rg set to zero (Zin at
20 MHz in ohm, predicted by `make size` for the drawn core and measured on
the extraction; noise at 1 MHz and ss_hot in pA/rtHz, from .noise on the
extraction and with 4kTRg added):

| search | pair, L 0.5 um | Rg | Zin ss_hot, predicted / extracted | Zin fs_hot, predicted / extracted | noise / with Rg |
|---|---|---|---|---|---|
| layout-aware | 24 x 4.835 um | 23 ohm | 113.4 / 111.6 | 112.9 / 111.4 | 8.54 / 8.66 |
| core model only | 32 x 3.625 um | 18 ohm | 113.7 / 111.9 | 113.2 / 111.7 | 8.54 / 8.63 |

The two drawn pairs differ by 0.3 ohm, because the device's own extrinsic
capacitance is small beside its intrinsic input capacitance. What the
layout-aware model buys is the met1 gate strap: with the gate bar strapped
in li1 alone, Eq. (3) gives 587 ohm, which its Rg term refuses against the
noise budget and which would take the ss_hot noise to about 11.2 pA/rtHz,
while a search without Rg cannot tell the two straps apart. The prediction
reads 1.6% over the extraction at ss_hot. Its layout loss is 7.2 ohm there
against a measured 3.6 ohm, now that the measurement also holds the drawn
feedback networks, whose 0.4 pF from each input to the opposite output the
prediction leaves out (`doc/design_notes.rst`, "Technique").

### Gain step

The gain-step rows are the project's own and hold codes 1 to 3 to the
specification's limits; code 0 is judged by the rows above. Each line
gives the worst of the five corners from the same sign-off run (extracted
core and feedback networks). The transimpedance, noise and power columns
are the step bench's figures at every code, which are printed, not
judged. Noise at codes 2 and 3 is over the 12 pA/rtHz that the
specification sets for code 0, because the feedback resistance's own noise
current grows as it falls (4kT/R), and code 3 takes 11.8 mW at tt, over the
9 mW of code 0, for its class-A sinks (review case H3).

| code | Zt at 1 MHz (dBohm) | bandwidth (MHz) | Zin at 20 MHz (ohm) | phase margin, dm / cm (deg) | HD3 at 0.4 V peak (dBc) | noise at 1 MHz (pA/rtHz) | power, tt / worst (mW) |
|---|---|---|---|---|---|---|---|
| 0 | 64.57 to 67.49 | 12.8 (ss_hot) | 111.6 (ss_hot) | 65.6 / 51.1 (ff_cold) | -81.7 (fs_hot) | 8.54 (ss_hot) | 7.68 / 8.79 (fs_hot) |
| 1 | 58.55 to 61.50 | 24.5 (ss_hot) | 85.3 (ss_hot) | 62.5 / 50.9 (ff_cold) | -73.5 (fs_hot) | 11.2 (ss_hot) | 7.68 / 8.79 (fs_hot) |
| 2 | 52.51 to 55.46 | 46.9 (ss_cold) | 59.4 (fs_hot) | 56.9 / 50.4 (ff_cold) | -59.8 (fs_hot) | 16.2 (ss_hot) | 7.68 / 8.79 (fs_hot) |
| 3 | 46.48 to 49.43 | 78.7 (ss_cold) | 36.6 (ss_hot) | 56.5 / 55.6 (ff_cold) | -63.9 (fs_hot) | 26.2 (ss_hot) | 11.8 / 13.6 (fs_hot) |

The steps are 5.89 to 6.07 dB, and the largest error against 6 dB is
0.109 dB (ss_cold) against a limit of 0.5 dB (row ``gain_step``; 0.107 dB on
the schematic). A change from code 0 to 3 with a full-scale tone running
settles in at most 33 ns and the change back in at most 63 ns (ss_hot),
against 1 us. The Verilog-A model, fitted at code 0 and placed in the
code-3 feedback network, follows the transistors' code-3 |Zt| within 0.10 dB
from 100 kHz to 20 MHz (fs_hot, model bench record `zt_error_code3_db`).
The drawn feedback networks' own configuration holds the step within
0.5 dB at tt, ss_cold and ff_cold. Its extraction carries the wiring's
capacitance but not its resistance, because signoff's resistance
extraction of the block fails ("Magic wrote an unknown node, 0"); a hand
run of Magic's RC extraction at tt raised the transimpedance by 0.26 to
0.55 dB over the codes and gave a step error of 0.12 dB on the block drawn
for the first cut of the circuit, with Rf's switch still in; the final
block was not run that way (`doc/design_notes.rst`, "Drawing the feedback
networks").

## Receiver baseband

TICAL is also the baseband of a quadrature current-mode receiver,
`tical_rx`. The low-noise transconductor's RF current enters a
double-balanced passive mixer whose eight switches are driven by four 25%
LO phases at 2.4 GHz, and two TICAL channels, I and Q, take its baseband
current. The switches are nfet_01v8_lvt devices of 24/0.15 um at the TIAs'
0.9 V input common mode, so their gates are AC-coupled from the LO drivers
and held at vlo, 1.222 vcm (about vcm + 0.2 V), through a bias resistor.
Each baseband node carries 5 pF. The mixer, the LO drivers and the bias are
schematics with estimated wire loads; the TIA cores and feedback networks
are simulated from their extractions.

```
            lo0..lo3 (25%, from the radio's LO divider)
               |
          tical_lo x4: two inverters -> Cc -> gates, Rb to vlo
               |                                       ^
 rfp, rfn --> tical_mixer (8 switches, 4 x 5 pF)       tical_lobias: vlo = 1.222 vcm
               |--> ip, in --> tical (I) --> outip, outin
               |--> qp, qn --> tical (Q) --> outqp, outqn
```

| pin | direction | function |
|---|---|---|
| rfp, rfn | input | RF current from the transconductor, AC-coupled; phase k joins rfp to ip, qp, in and qn in turn |
| lo0, lo1, lo2, lo3 | input | 25% LO phases at 0, 90, 180 and 270 degrees, 0 to vdd_lo, from the LO divider |
| att0, att1 | input | gain code of both channels, as for tical |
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
the mixer, LO drivers and bias as schematics. The short receiver bench
(`rx`) runs one 170 ns transient a corner with the LO running and two
100 uA tones at LO + 10 and LO + 20 MHz; the loop and noise benches hold
phase 0's switches on and the others off.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| conversion at LO + 10 MHz, I and Q | 55.5 to 61.5 dBohm | 57.01 | 56.21 (ss_hot) | rx |
| I and Q phase, signed | 89 to 91 deg | 90.06 | 90.20 (ss_hot) | rx |
| I and Q gain | within 0.1 dB | 0.000 | 0.011 (ss_cold) | rx |
| gate time above vcm + 0.6 V | 20 to 27% of the period | 24.87 | 22.51 (ss_hot) to 25.43 (ff_cold) | rx |
| neighbouring gates both above vcm + 0.5 V | at most 10 ps | 6.1 | 6.6 (ff_cold) | rx |
| gate to source or drain of any switch, from the LO's start | at most 1.98 V | 1.72 | 1.92 (fs_hot) | rx |
| LO power from vdd_lo | at most 6 mW at tt | 4.18 | 5.39 (fs_hot, printed) | rx |
| output common-mode error with the LO running | at most 10 mV | 0.7 | 4.5 (ss_cold) | rx |
| differential phase margin, mixer attached | at least 55 deg | 64.1 | 60.7 (ff_cold) | rx_loop |
| common-mode phase margin, mixer attached | at least 45 deg | 55.9 | 53.4 (ff_cold) | rx_loop |
| input noise at the RF port at 1 MHz, estimate referred through the mixer (stretch, no limit) | none | 12.64 | 13.82 (ss_hot) | rx_noise |

The lo pins' duty is printed beside the gates' on-time, 24.9 to 25.1% at the
pins against the bench's 25%, and vlo sits 195 to 199 mV above vcm. The noise figure is an estimate: ngspice has
no periodic noise, so it leaves out the noise that the LO folds in. The
held switch passes the current with a gain near 1 where the switching mixer
converts with sqrt(2)/pi, so the bench refers its output noise through that
conversion (12.64 pA/rtHz at tt) and prints the held figure beside it
(5.70 pA/rtHz). The held source is 2 kohm where the switching mixer
presents about 0.8 kohm, which the estimate does not correct. The three records of `make rx-record`
(outside CI, transistor level) are below.

| record | limit | result | run |
|---|---|---|---|
| IM3 at 1 MHz, two 200 uA blockers at LO + 20 and LO + 39 MHz against a 200 uA wanted tone | at most -60 dBc | -68.3 dBc worst (ss_cold), five corners | `doc/rx_blockers_record.csv` |
| image rejection, worst of 10 mismatch samples at tt | at least 30 dB | 47.2 dB | `doc/rx_image_record.csv` |
| HD3 at 0.4 V peak output, codes 0 and 1, ss_hot and ss_cold | at most -40 dBc | -61.4 dBc (code 0) and -50.8 dBc (code 1), both at ss_hot | `doc/rx_fullscale_record.csv` |
| RF current with HD3 at -40 dBc, every code, ss_hot and ss_cold | printed | 2.1 to 3.2 mA peak, extrapolated beyond the 1.6 mA level | `doc/rx_fullscale_record.csv` |

The IM3 record takes its reference from a wanted tone at LO + 3 MHz in the
same 1.1 us run, where the TIA's gain is a little lower than at 1 MHz, so
the figure is slightly pessimistic. The full-scale record reads HD3 of a
tone at LO + 3 MHz at 9 MHz, where the TIA's gain at ss_hot is about 1.5 dB
lower than at 3 MHz, so its HD3 reads low by about that much. At codes 2 and
3 the switches, not the TIA, set the range: the output at 1.6 mA is only
0.16 to 0.35 V peak there, and a -40 dBc current beyond the two levels run
is extrapolated.

The crossings of the supply, temperature and process ranges that no locked
corner covers (`make crossings`, fourteen of them) hold every receiver row
but five figures: the conversion at ss with low passives and 1.62 V
(54.73 dBohm at 85 C, 55.496 at -40 C) and the overlap at -40 C and 1.98 V
(13.05 ps at sf with high passives, 11.83 ps at sf and 10.24 ps at ss with
low passives). They stand in `signoff/pending`, with
two findings of the receiver's review that no bench covers yet: the gate
oxide while the TIAs start from 0 V with the LO running, and a row for the
gate bias's own loop.

## Commands

```
make          # set-up, device fit, pair sizing, the drawn core and feedback networks and every bench at typical, with a table of figures
make check    # tests, build from source, signoff run on every configuration, the pending list
```

Both install the Python packages they need (numpy, scipy, gdstk, matplotlib,
pytest) on a fresh machine. They need ngspice, Magic, OpenVAF, the SKY130
kit under `$PDK_ROOT` and the sign-off command `signoff` on the PATH, and stop with a
message naming whatever is missing. Other targets are `make fit` (draw,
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
rx-record` (the receiver's IM3, image-rejection and full-scale records at
transistor level into `doc/rx_*_record.csv`, outside CI), `make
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
