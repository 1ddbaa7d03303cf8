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
The op-amp and its CMFB are drawn as one core, `tical_core`, whose extraction
is what sign-off simulates. A Verilog-A model of the op-amp, fitted to the
extracted core at every corner, carries the long records. The datasheet,
`doc/datasheet.md`, holds every figure with its limit, worst corner, source
and plot.

```
 i -> inp --+-----------------+        +--> outp -> next stage (1 pF)
            |   tical_ota     |--------+
            |   stage 1       |
            |   Miller        |--------+
 i <- inn --+   stage 2       |        +--> outn -> next stage (1 pF)
            +-----------------+
                 ^ cmc
                 +-- cmo <- tical_cmfb (DDA) <- outp, outn, vcm
 tical_core:      tical_ota and tical_cmfb, drawn by make core
 tical_feedback:  outn --Rf||Cf-- inp     outp --Rf||Cf-- inn
 tical_bias:      iref, vcm -> vbn vbcn vbp vbn2
```

![tical_core as drawn by make core](doc/tical_core.png)

## Results

The extracted column comes from one `signoff run signoff/tical.toml` with
Magic's capacitance extraction of the drawn core (`make extract`), beside the
schematic bias block, feedback networks and aggressor. The schematic column
comes from `signoff sim signoff/tical.toml ac noise loop --schematic` at the
same corners. Both give the worst of the five corners: tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap
high), ff_cold (1.98 V, -40 C, res and cap low) and fs_hot (process fs,
1.98 V, 85 C, res and cap high). Both `signoff run signoff/tical.toml` and
`signoff run signoff/tical_core.toml` end SIGNOFF PASS. `signoff/pending`
holds one note on the words of the locked files (the kit's process fs has
slow NMOS and fast PMOS, which the lock calls the reverse) and no unmet row.
signoff's own table words every row as "met on the schematic", because the
bias block and the feedback networks stay schematic by design. The two model
rows come from the model bench of the same run, which fits the model to the
extracted core at each corner.

| row | limit | tt, extracted | worst, extracted | worst, schematic |
|---|---|---|---|---|
| transimpedance at 1 MHz | 64 to 68 dBohm | 66.15 | 64.70 (ff_cold) to 67.42 (fs_hot) | 64.70 to 67.42 |
| -3 dB bandwidth | at least 10 MHz | 18.1 | 13.7 (fs_hot) | 13.7 (fs_hot) |
| input impedance at 20 MHz | at most 200 ohm | 90.7 | 112.7 (ss_hot) | 105.7 (fs_hot) |
| input impedance, drawn core's own configuration | at most 200 ohm | 90.7 | 112.7 (ss_hot) | not run |
| supply rejection at 1 MHz, worst of 30 mismatch samples | at least 45 dB | 71.0 | tt only | not run |
| input noise at 1 MHz, Rg excluded (see below) | at most 12 pA/rtHz | 7.66 | 8.57 (ss_hot) | 8.57 (ss_hot) |
| differential phase margin | at least 55 deg | 74.6 | 70.4 (ff_cold) | 75.1 (ff_cold) |
| common-mode phase margin | at least 45 deg | 56.9 | 53.8 (ff_cold) | 59.6 (ff_cold) |
| supply power | at most 9 mW | 7.69 | tt only | not run |
| transimpedance from a transient with supply ripple | 64 to 68 dBohm | 66.15 | 64.70 (ff_cold) to 67.42 (fs_hot) | not run |
| start-up settling after a 100 ns supply ramp | at most 5 us | 0.23 | 0.23 (tt) | not run |
| start-up settling after a 5 us ramp (own row) | at most 5 us | 0 | 0 (every corner) | not run |
| output common-mode error (own row) | at most 50 mV | 0.6 | 4.4 (ss_cold) | 4.4 (ss_cold) |
| common-mode error at 1.62 V and 1.98 V (own row) | at most 10 mV | 2.1 at 1.62 V | 4.4 (ss_cold, 1.62 V) | 4.4 (ss_cold, 1.62 V) |
| common-mode error, worst of 30 mismatch samples (own row) | at most 35 mV | 10.2 | tt only | not run |
| differential offset, worst of 30 mismatch samples (own row) | at most 25 mV | 8.8 | tt only | not run |
| input device and cascode headroom (own row) | at least 100 mV | 175 | 154 (ss_cold) | 154 (ss_cold) |
| tail headroom (own row) | at least 50 mV | 139 | 106 (ss_cold) | 106 (ss_cold) |
| load, sink, driver and source headroom (own row) | at least 100 mV | 400 | 227 (fs_hot) | 227 (fs_hot) |
| chip vdd ripple against board ground (own row) | at least 20 mV | 35.4 | tt only | not run |
| model against transistors, \|Zt\| from 100 kHz to 20 MHz (model) | at most 1 dB | 0.007 | 0.012 (ss_hot) | not run |
| IM3 at 1 MHz, two 200 uA blockers (stretch, model) | at most -60 dBc | -64.9 | -61.9 (fs_hot) | not run |

The noise row comes from ngspice's .noise, which leaves the input pair's gate
resistance out. `make size` estimates it at 23 ohm a gate (met1-strapped
gates, res high), which adds about 1.44 pA/rtHz in quadrature, so 8.57
becomes about 8.69 pA/rtHz at ss_hot.

The stretch row IM3 is met at every corner, on the model and on the
transistors alike (-61.9 dBc on both at fs_hot). Power is limited at
typical only. Over the crossings of the supply, temperature and process
ranges (`make crossings`) it is highest at fs, 1.98 V and -40 C with 9.21 mW,
and every other row holds at every crossing. `doc/design_notes.rst` keeps
the crossing table.

The technique's result, from `make technique`, which draws, extracts and
simulates the pair that `make size` chooses beside the pair that the same
search chooses with the fitted layout terms and Rg set to zero (Zin at
20 MHz in ohm, predicted by `make size` for the drawn core and measured on
the extraction; noise at 1 MHz and ss_hot in pA/rtHz, from .noise on the
extraction and with 4kTRg added):

| search | pair, L 0.5 um | Rg | Zin ss_hot, predicted / extracted | Zin fs_hot, predicted / extracted | noise / with Rg |
|---|---|---|---|---|---|
| layout-aware | 24 x 4.835 um | 23 ohm | 110.8 / 112.7 | 110.6 / 112.6 | 8.57 / 8.69 |
| core model only | 32 x 3.625 um | 18 ohm | 111.1 / 113.0 | 110.8 / 112.9 | 8.57 / 8.67 |

The two drawn pairs differ by 0.3 ohm, because the device's own extrinsic
capacitance is small beside its intrinsic input capacitance. What the
layout-aware model buys is the met1 gate strap: with the gate bar strapped
in li1 alone, Eq. (3) gives 587 ohm, which its Rg term refuses against the
noise budget and which would take the ss_hot noise to about 11.2 pA/rtHz,
while a search without Rg cannot tell the two straps apart. The predicted
layout loss is 6.9 ohm against a measured 7.0 ohm at ss_hot, almost all of
it wiring (`doc/design_notes.rst`, "Technique").

## Commands

```
make          # set-up, device fit, pair sizing, the drawn core and every bench at typical, with a table of figures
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
`build/gds/tical_core.gds` and `doc/tical_core.png`), `make extract` (Magic's
extraction of the core with each transistor's fingers merged), `make typical`
(every bench at tt), `make crossings` (the crossing corners, outside CI),
`make model` (compile `model/tical.va` with OpenVAF into `build/model/`),
`make model-gm1` (the model's fitted gm1 against the sizing's, the check
behind one planted fault), `make im3-record` (IM3 against blocker level on
the model at every corner into `doc/im3_record.csv`, outside CI), `make
technique` (the chosen pair and the pair sized without the layout terms,
both drawn, extracted and simulated, into `doc/technique_record.csv`, outside
CI) and `make datasheet` (`doc/datasheet.md` and its plots from the last
sign-off run, after `make check` and `make crossings`).

## Sign-off

`signoff` is the project's sign-off tool and must be installed. It judges
every row of the specification from the project's benches at the five
corners, and DRC, LVS and extraction of the drawn core. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `make check` prints. The
specification's limits are kept in `signoff/tical.limits.toml` and
`signoff/tical_core.limits.toml`, unchanged copies of the locked files.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `tical_pair.spice` is written by `make size` |
| benches/ | ngspice testbenches, their measurement scripts, the model bench and the crossing corners |
| model/ | the Verilog-A op-amp and the top level that puts it beside the feedback networks |
| flow/ | the device drawing, extraction, fit and sizing flow, the core's drawing and the finger merge |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet and its plots, design review, design notes, the IM3 record and the layout plot, which `make core` draws |
