TICAL design notes
==================

Each failure met while designing TICAL is kept here with its cause and its
fix, in the order in which it was met. Figures name the run that made them
and whether they come from the schematic, the extracted core or the model.
The first circuit was never drawn, so its figures are schematic figures.
Since tical_core is drawn, "extracted" figures come from Magic's
capacitance extraction of ``build/gds/tical_core.gds`` with each
transistor's fingers merged into one device (``make extract``), beside the
schematic bias block, feedback networks and aggressor.

Second circuit and the drawn core
---------------------------------

The findings C1 to C9 of the review of the first circuit were repaired on
the schematic first, one corner at a time, with ``signoff sim
signoff/tical.toml ac loop noise --corner ...``, and then at all five
corners once. The core was drawn after that, and the last repairs below
were made on the extracted core.

Stage-1 loads in triode at ff_hot (C1)
   At ff, 1.62 V and 85 C the 400 um stage-2 drivers needed only 0.27 V of
   VSG for 1 mA, which left the loads 0.272 V of VSD against 0.285 V of
   VDSAT (-13.4 mV of margin in the ac bench). A shorter VSG cannot be had
   from the lvt PMOS without losing headroom at ss_cold, so the drivers
   were made narrower. We tried 200/0.5 um (margin 250 mV, but the
   differential margin fell to 55 degrees at ff_cold because of the larger
   gate capacitance on dp and dn), 300/0.35 um at 1 mA (23 mV) and
   200/0.35 um at 1 mA (82 mV). The drivers are now 300/0.35 um at 1.5 mA,
   which gives the same VSG as 200 um at 1 mA and a higher output pole. The
   own row ``other_headroom`` holds the loads, sinks, sink cascodes,
   drivers and sources to 50 mV at every corner. The sign-off run gives
   82.4 mV at ff_hot (extracted).

Input impedance at ff_hot (C2)
   Zin at 20 MHz was 178.7 ohm at ff_hot. The tail now carries 570 uA
   (28.5 reference units) and ``make size`` widens the pair to 24 fingers of
   4.835 um at the same gm/ID of 16, so gm1 rises from 2.7 to 4.2 mS at
   ss_hot. With the loads widened to carry the extra current (204 um) and
   stage 2 at 1.5 mA, the schematic gives 101.6 ohm at ss_hot and
   110.2 ohm at ff_hot, under the 150 ohm design target, and the extracted
   core 107.7 and 116.5 ohm. Power is 7.53 mW at tt (extracted, start-up
   bench).

Common-mode margin lost to the larger stage 1 (C4)
   The wider sinks that the larger loads need for start-up raised the CMFB
   loop's gain, and its margin fell to 26 to 35 degrees on the schematic.
   Four changes brought it back, each measured with the loop bench at all
   five corners. Twice the cmo diode and fixed current with a 4:1 mirror
   gave 6 degrees. Lead capacitors of 21.2 um in place of 15 um gave 3 to 4
   degrees and cost 2 to 3 degrees of differential margin. Nulling resistors
   of 8 um (about 500 ohm) in place of 4 um put a left-half-plane zero near
   200 MHz and gave 10 degrees in both loops. Stage 2 at 1.5 mA gave 4 more.
   10 um resistors gave more common-mode margin but took the differential
   margin at ss_cold down to 56 degrees. The schematic then had 58.3
   degrees at ff_cold.

Common-mode margin lost in the drawing (C4)
   The first extraction of the core gave 46.0 degrees at ff_cold, against
   58.3 on the schematic. The wiring put 60 fF on cmo and 25 fF on cmc,
   because the cmo diode, the fixed current and the mirror sit in other
   rows than the sinks, and cmo is the slowest node of the loop. The cmo
   diode now runs at 48 uA (four 1.4 um fingers, an 8:1 mirror and 192 uA
   fixed), which doubles its pole frequency, and the extraction gave 55.3
   degrees. The sink cascodes below raised it to 57.4 degrees (sign-off
   run, extracted).

Output common mode 9 mV off at ff_hot
   With the drawn core the output common-mode error was 9.0 mV at ff_hot
   and -7.6 mV at ss_cold, against the 10 mV window of the start-up row.
   The DDA has to unbalance by about 1.5 uA a pair to give the cmo diode
   what the sinks need, and that need moved with the stage-1 output level,
   because the L = 0.35 um sinks see 0.86 to 1.25 V of VDS over the corners
   against the diode's 0.62 to 0.74 V. Sink cascodes on vbcn (11.2/0.15 um)
   now hold the sinks near the diode's VDS, and the fixed current was
   trimmed from 192 to 189 uA to centre the error. The sign-off run gives
   6.4 mV at ss_cold and 6.3 mV at ff_hot (extracted). The cascodes also
   gave 2 degrees of common-mode margin.

Transimpedance spread off centre (C3)
   Rf is 1.41/3.25 um in place of 3.13 um. The sign-off run gives
   64.72 dBohm at ff_cold and 67.41 dBohm at ss_hot, and the crossing at ss,
   -40 C with res and cap low gives 64.60 dBohm, so the window keeps 0.60
   and 0.59 dB at its two ends (extracted).

Input device headroom at the hot crossing
   The first crossing run (ff, 1.62 V, 85 C, res and cap low) gave 98.3 mV
   of VDS above VDSAT on the input devices, under the own row's 100 mV,
   because the vbcn generator's 12.5 kohm shift resistor falls 15% at res
   low. It is now 14 kohm (0.69/28.5 um), and the crossing gives 120 mV
   (extracted, ``make crossings``). The cascodes keep 160 mV or more at every corner.

Gate resistance (C6)
   The gate bar of every drawn device is now strapped in met1, with an mcon
   over each gate contact, and the drains rise in met2 over the strap. Eq.
   (3) of Gu, Xu and Liu, "Physical design optimization of MOSFETs for
   millimeter wave and sub-millimeter wave circuits", Section 2, gives 23
   ohm at res high for the pair (24 fingers of 4.835 um), against 413 ohm
   with the li1 strap. ``make size`` keeps its 4kTRg (0.96 nV/rtHz for both
   gates at 85 C) inside the 5 nV/rtHz op-amp budget and prints about
   1.44 pA/rtHz of input noise current for it. ngspice's .noise leaves Rg
   out, so the noise row's 8.25 pA/rtHz at ss_hot becomes about
   8.38 pA/rtHz with it.

Fit at the pair's length (C8)
   ``make fit`` now draws 4 x 4.0, 8 x 1.0, 12 x 5.5 and 24 x 2.0 um at
   L = 0.5 um, the pair's length, and fits with rms residuals of 3.3% on
   Cgd, 5.8% on Cgs and 15.0% on Cds. Cds fits worst because Eq. (8) has
   no term for the drain wiring over the substrate. ``make size`` refuses a
   pair length that differs from the fit's.

Finger widths and the KLayout deck
   The kit's KLayout rule licon.12 flags a diffusion of 5.7 um or more in
   both directions, contacts or not, which Magic does not. The device code
   refuses fingers of 5.7 um or wider on such a diffusion, and ``make core``
   splits the loads, drivers, sources and the fixed current into units
   short enough to pass. The pfet_01v8_lvt also needs L of at least
   0.35 um (rule poly.1b), and the gate contact of every kind sits 0.235 um
   from the diffusion for the PMOS implant rules.

LVS after a resize
   One LVS run failed because a nulling resistor had been lengthened after
   the core was drawn. ``make core`` reads every size from the cells at run
   time, so it must run after each change, and ``make check`` runs it
   before sign-off.

Transient time on the extraction
   Magic writes each finger as a device, 367 in the core, and a start-up
   run on that netlist took 8.7 minutes of CPU at each corner. Merging
   equal fingers with m took it to 1.9 minutes with the same figures, but
   the mismatch run then gave an output offset of 23 mV at one sample,
   because copies made with m share one mismatch draw, and a device's
   fingers then varied together as if each were the whole device.
   ``make extract`` now merges each transistor's fingers into one device
   with nf and summed junctions, as the schematic gives them, which draws
   one mismatch value for the whole transistor. Against the finger-by-finger
   netlist it moves Zin by at most 0.9 ohm, the phase margins by at most
   0.6 degrees, the noise by at most 0.8% and the output common-mode error
   by up to 1.9 mV (ss_cold), all at the five corners (runs of ``signoff
   sim signoff/tical.toml ac loop noise`` on both netlists).

Start-up hidden by the slow ramp (C5)
   The start-up row is judged after a 100 ns ramp, from the ramp's end,
   and the sign-off run gives 0.12 to 0.15 us at the five corners
   (extracted). The outputs overshoot to about 1.8 V at tt before they
   settle. The 5 us ramp is kept as the own row ``startup_slow``, which
   reads 0 us at every corner, because the outputs reach vcm before the
   ramp ends.

Model
-----

The behavioural model, ``model/tical.va``, stands for the drawn core and the
bias block. ``make model`` compiles it with OpenVAF into
``build/model/tical.osdi``, and ``model/tical_model.spice`` puts it beside the
kit's feedback networks, so that the model sees the same mixer source,
feedback and 1 pF loads as the transistors, and Zin, loop gain and IM3 come
out of the loop. Each internal node stands for half of the differential
signal:

==========================  ==============================================
element                     equation (one side)
==========================  ==============================================
input capacitance           ``cin`` from each input to ground
further pole                ``u = (vd/2) g3 / (g3 + s c3)``
stage 1 (the pair)          ``i1 = (gm1 ud - gm3 ud^3) / 2``, ``ud = up - un``
stage-1 node                ``g1`` and ``c1`` to ground
Miller integrator           ``rz`` in series with ``cc`` to the output
stage 2                     ``gm2 x`` into the output, with ``g2`` to vcm and ``c2``
supply                      ``kps (vdd - vsupply)`` added to ``vd``
input noise                 ``white (1 + corner / f)`` (V^2/Hz, differential)
==========================  ==============================================

The output common mode follows the vcm pin through ``g2``, so the model holds
no CMFB loop and says nothing about the common-mode margin or start-up.

How the model bench fits it
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``model`` (``benches/model.py``, with the equations in
``benches/model_fit.py``) runs at each corner on the netlists that signoff
gives it, the extracted core among them:

#. It puts 0 V sources on the core's four signal pins in a copy of
   ``cells/tical.spice`` and runs three ac sweeps, 100 kHz to 1 GHz: the
   mixer current, a test current into the outputs, and the supply. From the
   first two it solves, at every frequency, the op-amp's open-circuit gain
   A and output impedance Zo, and its input admittance, with exactly the
   loads it has in the circuit.
#. It reads the Miller capacitor and the nulling resistor from the netlist
   (the MIM capacitor on outp whose other plate meets a poly resistor) and
   simulates each alone at the corner. Without them gm1 and cc cannot be
   told apart, because the response only holds gm1 / cc.
#. scipy fits gm1, g1, c1, gm2, g2, c2 and c3 to log A and log Zo (g3 is
   held, because only c3 / g3 shows). At tt the fitted A stays within 0.2 dB
   and 1 degree of the transistors' up to 300 MHz, and Zo within 0.1 dB.
#. ``cin`` is the median input capacitance from 10 to 100 MHz, 420 to
   442 fF over the corners.
#. A trial model run gives the noise gain and the supply response per unit
   coupling. The white density and flicker corner come from the transistors'
   output noise less that of the feedback network, through that noise gain,
   and ``kps`` from the ratio of the supply responses at 1 MHz.
#. The transistors and the model each run two 200 uA tones at 20 and
   39 MHz, with the aggressor held off. The product at 1 MHz is linear in
   gm3, so gm3 is scaled once from a trial value to meet the transistors'.
#. The fitted model runs the ac, noise and two-tone benches again, and
   every model figure that the bench prints comes from that last run.

``zt_error_db`` is the largest error of the model's |Zt| against the
transistors' from 100 kHz to 20 MHz. ``im3_dbc`` is the model's 1 MHz
product against its own output for a 200 uA tone at 1 MHz. The bench also
prints the fitted parameters, the poles and the transistors' figures beside
the model's. Because the model is refitted at each corner from the same
netlists, its agreement cannot catch a slip in the circuit. A slip moves gm1
and the IM3, and a binding row catches it (see the fault below).

Results
~~~~~~~

From the model bench in ``signoff run signoff/tical.toml`` on the extracted
core (make size gives gm1 at the intended 285 uA a side, from its gm/ID
tables):

=========  =====  =========  =====  =======  =====  ======  ========  ========
corner     gm1    make size  GBW    DC gain  p1     p2      gm3       Zt error
=========  =====  =========  =====  =======  =====  ======  ========  ========
tt         4.37   4.56       432    57.9     471    788     69        0.008
ss_cold    5.05   5.20       446    60.1     373    808     107       0.008
ss_hot     3.92   4.03       346    57.1     405    658     47        0.013
ff_cold    5.03   5.34       563    59.2     536    993     117       0.004
ff_hot     3.98   4.15       351    47.0     1316   639     82        0.015
=========  =====  =========  =====  =======  =====  ======  ========  ========

gm1 and make size's figure are in mS, GBW (gm1 / 2 pi cc) and the
non-dominant pair p2 in MHz, the dominant pole p1 in kHz, gm3 in mA/V^3 and
the Zt error in dB. The third pole sits at 2.0 to 3.5 GHz. The model's
noise at 1 MHz is within 0.2% of the transistors' (7.46 against 7.45
pA/rtHz at tt, Rg excluded in both), and its supply rejection at 1 MHz
equals theirs (90 to 95 dB without mismatch).

IM3 at 1 MHz, model against transistors, in dBc:

=========  =====  ===========
corner     model  transistors
=========  =====  ===========
tt         -66.2  -66.3
ss_cold    -67.3  -67.5
ss_hot     -64.6  -64.6
ff_cold    -69.1  -69.4
ff_hot     -57.6  -58.1
=========  =====  ===========

At ss_hot the model's -64.6 dBc sits 0.04 dB from the recorded two-tone run
of the transistors in the tran bench (-64.66 dBc with the aggressor
running, design-review case C7). The stretch row ``im3`` is met at four
corners and missed at ff_hot, with -57.6 dBc against -60. At ff_hot the
open-loop DC gain falls to 47 dB against 57 to 60 dB elsewhere, the fitted
gm3 / gm1 is 1.7 times that of ss_hot, and Zin at 20 MHz is the highest of
the corners (116.5 ohm), which puts the largest blocker swing on the pair.
At ff_hot the stage-1 loads sit only 82 mV above VDSAT (own row
``other_headroom``; the ac bench names the load on dp), because the
stage-2 drivers need the least VSG there, which is the crossing of
design-review case C1. The fitted stage-1 output conductance g1 is then
172 uS against 63 uS at tt, which is where the DC gain goes, but which
device gives the extra cubic was not isolated. More VSG
for the drivers at ff_hot costs headroom at ss_cold, where C1 was fixed. The
row gates nothing, and the circuit was not changed for it.

Model-moving fault
~~~~~~~~~~~~~~~~~~

The patch ``tests/faults/halved_tail_mirror.patch`` draws the bias block's
reference diode ``xref`` as two tail units (W = 20 um, nf = 4). The 20 uA
reference then sets half the current in every vbn mirror, so the stage-1
tail falls from 567 to 286 uA and gm1 from 4.22 to 2.46 mS at ff_hot (an
operating point of the ac bench's deck). Two faults use it. The first,
``halved_tail_mirror``, fails row ``input_impedance`` at ff_hot with
210.3 ohm against 200 (ss_hot gives 194.0 ohm, inside the limit), from
``signoff sim signoff/tical.toml ac`` on a patched copy with the extracted
core. The catch
is thin, so a change that lowers Zin by 5% would lose it, and the fault
check would then say so. The second, ``halved_tail_mirror_gm1``, runs
``make model-gm1``, which fits the model at ss_hot and compares its gm1
with make size's. It gives a ratio of 0.973 on the clean project and 0.564
under the patch (2.27 against 4.03 mS), against a tolerance of 25%. The
patched circuit still amplifies, with the transimpedance within 0.12 dB and
the output common-mode error at most 15.9 mV, and the project's headroom
row also fails (70.4 mV at ss_hot).

Building the model bench
~~~~~~~~~~~~~~~~~~~~~~~~

Output impedance of the wrong sign
   The first solve gave Zo with a phase near 180 degrees. The sense sources
   run from the circuit's net to the core's pin, so their current flows
   into the core, and the delivered output current is its negative.

Fit running away
   Levenberg-Marquardt from the first guess overflowed an exponent within a
   few steps. The fit now uses scipy's trust-region method bounded to three
   decades around the first guess, read off the measured curves (gm2 from
   Zo at 20 MHz, gm1 from |A| there and cc, g1 from the DC gain).

A pole with two parameters
   g3 and c3 of the further pole came out 6% off in the synthetic test,
   because only their ratio reaches the response. g3 is now held at 1 mS.

Noise run without its source
   ``reset`` between the model's runs dropped the ac value that ``alter``
   had given the mixer source, and .noise stopped. The source now carries
   ``ac 1`` in its line.

Aggressor in the model's transients
   With the eight inverters switching, a 4 us transient of the model took
   32 s, longer than the transistors' own without them (11 s). The bench
   holds the aggressor off (``aggressor=0`` in ``benches/supply.inc``) in
   its transients, for the transistors as well as the model. At tt this
   moves the transistors' product by 0.3 dB (0.204 against 0.197 mV).

First circuit
-------------

Circuits
~~~~~~~~

Input VGS above the plan's budget
   The stack budget assumed a VGS of 0.58 V for the input device at gm/ID 16.
   With its source near 0.25 V, body effect lifts the nfet_01v8_lvt to
   0.66 V at tt and 0.72 V at ss_cold for L = 0.5 um, and to 0.77 to 0.83 V
   for L = 0.15 to 0.25 um (gm/ID tables of ``make size``). The first sizing
   chose L = 0.25 um for the least input capacitance, which left the tail
   only 0.13 V at ss_cold. ``make size`` now also requires VGS at ss_cold to
   leave the tail 0.17 V (its saturation voltage near 0.10 V, its 50 mV, and
   20 mV for the bias replicas), which picks L = 0.5 um. The tail keeps
   102 mV above saturation at ss_cold (scratch operating point, schematic).

Cascode density tied to the vbcn replica
   The first sizing gave the cascode its own gm/ID and finger count, while
   tical_bias generates vbcn from a replica at 11.9 uA/um and L = 0.15 um. A
   different density shifts the input device's VDS by the VGS difference.
   ``make size`` now holds the cascode at the replica's length and density
   and only chooses its finger count from the fitted extrinsic terms.

pfet_01v8 out of headroom at ss_cold
   The standard PMOS needs more than 1 V of VSG at ss_cold, which pulls the
   stage-1 outputs below the cascodes' needs. Stage 2, the loads and the bias
   PMOS are pfet_01v8_lvt, and the stage-2 VSG is 0.68 V at ss_cold.

Stage-2 current 23% high
   The sources ran 1.23 mA instead of 1.0 mA, because the 2 um vbn2 diode and
   the 10 um source fingers differ in narrow-width effect. The sources were
   rescaled to W = 82 um against the diode.

Common mode moving with the supply
   The CMFB mirror's output device follows vdd, so channel-length modulation
   multiplied by the sink ratio moved the output common mode about 8 mV per
   0.18 V of supply. A self-cascoded PMOS mirror holds both sides at the same
   VSD. The ac bench then gave 4.9 mV at 1.62 V and 3.1 mV at 1.98 V at tt.
   With the sense-side load described below, the whole sign-off run gives
   0.3 mV and 7.0 mV (own row ``cm_error_supply``).

Common mode 12 mV low at ss_cold
   The first whole sign-off run failed row ``startup`` at ss_cold only (6 us,
   the run length), because the output common mode sat 12 mV under vcm and
   never entered the 10 mV window. At that operating point the DDA halves
   carried equal currents. The sense devices had their drains on vdd
   (1.42 V of VDS) and the reference devices theirs on the diode load
   (0.38 V), so drain-induced barrier lowering in the L = 0.5 um devices
   needed a lower gate voltage on the sense side for the same current. The
   sense drains now sit on a copy of the self-cascoded diode load. That
   uncovered a second offset, because the fixed current taken from cmo was a
   little short of what a balanced DDA gives, so it was raised from 46 to
   48 uA (W 22.6 to 23.6 um). Scratch operating points of the schematic then
   give a common-mode error of 3.6 mV at tt, -5.4 mV at ss_cold, 4.8 mV at
   ss_hot and 1.2 mV at ff_cold, against -0.6, -12.0, 0.3 and -3.1 mV before.

Common-mode phase margin of 15 degrees
   The cmo diode carried 5 uA into about 70 fF, a pole near 100 MHz, beside
   the pole at the DDA load. A 2:1 mirror into an 11 uA diode, L = 0.35 um
   sinks and 0.45 pF from each output to the DDA load node (where the
   differential signal cancels) give 49.9 degrees at tt and 47.9 degrees at
   ff_cold in the loop bench of the whole sign-off run.

Start-up latch with a small mirror
   Shrinking the CMFB output mirror to W = 3 um left it 1.24 V of VSG at
   1.62 V, and the all-zero state stayed latched with the outputs at 0.13 V
   because the sinks only matched the loads. The mirror is back at 5 and
   10 um and the sinks are wider. A scratch run that holds both outputs at
   0 V, with the final CMFB, shows the sinks pulling the stage-1 outputs
   down to 0.29 to 0.33 V at tt (1.62 V and 1.8 V), ss_cold, ss_hot and
   ff_cold.

Noise of 18 pA/rtHz
   Flicker noise of nfet_01v8 sinks added about 20 pA/rtHz of drain noise
   each. The sinks and the cmo diode are nfet_01v8_lvt, which is about five
   times quieter at the same size. The noise bench of the whole sign-off run
   gives 8.9 pA/rtHz at tt and 9.9 pA/rtHz at ss_hot.

Common-mode loop gain starting at -180 degrees
   This is expected and not a fault. The output common mode reaches the
   inputs through Rf, the input pair follows it onto the tail node, and the
   tail's output conductance raises both branch currents. With the CMFB link
   open the amplifier therefore has a positive common-mode loop and a
   right-half-plane pole, and the loop gain read at the cmo to cmc break
   starts near -70 (-180 degrees). The closed loop is stable because the
   Nyquist plot encircles -1 once counter-clockwise, and the margin is read
   at the high-frequency unity crossing as the distance from -180 degrees.
   The start-up bench settling at every corner confirms stability in the
   time domain.

Benches
~~~~~~~

Start-up never settling
   The first start-up bench gave 5.99 us at every corner. The aggressor's
   edges bounce chip vss through the 1 nH package, and the outputs, tied to
   chip vss by the 1 pF loads, carried spikes of -7.8 to +13.7 mV against
   the board ground, where the bench's vcm source sits. The amplifier holds
   its output common mode to its own vcm pin, which bounces with the chip,
   so the bench now judges the common mode against that pin. At tt the
   error then stays between -1.3 and 0 mV after the ramp and the outputs
   have settled before the ramp ends.

Transient integration
   Trapezoidal integration rang point to point on the clock input and the
   package and stopped with "timestep too small". The tran and start-up
   benches use Gear integration.

Rail ripple well below the plan's figure
   Measured across the chip (vdd minus vss) the aggressor gives 2.6 mV peak
   to peak at tt, because the 100 pF decoupling takes up the inverters'
   charge. The chip's vdd against the board ground moves 20.4 mV, which is
   the plan's figure. The tran bench prints both, ``ripple_mv`` for the
   chip's vdd against the board ground (own row, at least 20 mV at tt) and
   ``rail_ripple_mv`` for the supply across the chip.

Sizing flow
~~~~~~~~~~~

Magic DRC on the smallest fit device
   At L = 0.25 um and two fingers the poly bar enclosed the outer gate
   contacts by only 0.04 um (rule licon.8). The bar was widened, and every
   fit device passes Magic's full DRC before extraction.

Extracted element names
   ngspice refused copied parasitic elements whose names did not start with
   their type letter. The fit renames them and keeps that letter.

Records
-------

The runs below are records, not CI rows. Each was made once on the circuit
as committed with this text, and each names its command.

Technique
~~~~~~~~~

The input pair is sized from the layout-aware model of Gu, Xu and Liu,
Section 2. The table holds Zin at 20 MHz at the two corners that give the
highest input impedance: as ``make size`` predicts it from the kit's core
model alone and with the fitted extrinsic capacitances and Rg, as the ac
bench measures it on the schematic (``signoff sim signoff/tical.toml ac
--schematic``), and as the sign-off run measures it on the extracted core.

=========  ==========  ============  =========  =========
corner     core model  layout-aware  schematic  extracted
=========  ==========  ============  =========  =========
ss_hot     88.5 ohm    88.5 ohm      101.6 ohm  107.7 ohm
ff_hot     86.8 ohm    86.8 ohm      110.2 ohm  116.5 ohm
=========  ==========  ============  =========  =========

The model predicts a layout loss of 0.03 ohm, while the drawing costs 6 ohm.
The device's own extrinsic capacitance is small beside its 280 fF of
intrinsic input capacitance, and with the met1 strap Rg no longer matters,
so the loss comes from the wiring (about 290 fF on each output and 150 fF
on each stage-1 output), which the device model does not hold. The
prediction also sits 13 to 21% under the schematic, because the loaded
two-stage expression leaves out the nulling resistor and the poles beyond
the output.

``make size`` also draws the pair device with the code of ``make fit`` at
sizes the fit never saw, extracts it in Magic and compares its extrinsic
capacitances (fF) with the fitted equations:

======================  ===========  ===========  ===========
device                  Cgd fit/ext  Cgs fit/ext  Cds fit/ext
======================  ===========  ===========  ===========
24 fingers of 4.835 um  8.03/8.19    8.73/9.13    9.16/7.75
6 fingers (core unit)   2.01/1.90    2.56/2.26    2.29/2.37
======================  ===========  ===========  ===========

Crossings
~~~~~~~~~

``make crossings`` runs the ac, loop and noise benches at ss, 1.62 V,
-40 C with res and cap low (ss_cold_low) and at ff, 1.62 V, 85 C with res
and cap low (ff_hot_low), with the extracted core. Every row holds there.

===========  ========  =====  =====  =========  ======  ======  ========
corner       Zt dBohm  BW     Zin    noise      PM dm   PM cm   headroom
===========  ========  =====  =====  =========  ======  ======  ========
ss_cold_low  64.60     24.9   63.8   6.61       75.4    55.2    138 mV
ff_hot_low   64.95     23.2   98.3   8.97       75.1    52.8    120 mV
===========  ========  =====  =====  =========  ======  ======  ========

Bandwidth is in MHz, Zin in ohm at 20 MHz, noise in pA/rtHz and the
margins in degrees. The headroom column is the input devices' and
cascodes' least margin. The output common-mode error is 6.8 mV at
ss_cold_low and 5.9 mV at ff_hot_low. The first run at ff_hot_low missed
the headroom row (see above).

Link capacitance (C4)
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/tical.toml loop --corner ff_cold --at
link_extra=0,20f,40f`` adds capacitance to the cmo to cmc link beyond the
10 fF that ``cells/tical.spice`` and the loop bench carry. The common-mode
margin is 57.4, 56.2 and 55.0 degrees (extracted), about 0.6 degrees for
each 10 fF.

Two tones (C7)
~~~~~~~~~~~~~~

``signoff sim signoff/tical.toml tran --corner ss_hot --at tones=2`` drives
two 200 uA tones at 20 and 39 MHz with the aggressor running and gives an
IM3 product at 1 MHz of -64.7 dBc, against the output that a 200 uA tone
at 1 MHz gives (extracted). The same bench on the first circuit gives
-54.3 dBc (the review measured -53.9 dBc).

The model bench fits the model's cubic to a two-tone run of the
transistors with the aggressor held off, and the model then gives
-64.6 dBc at ss_hot (see "Model").

IM3 against blocker level
~~~~~~~~~~~~~~~~~~~~~~~~~

``make im3-record`` fits the model at every corner (the model bench, into
``build/records/model``) and runs the fitted model with both blockers from
-10 to +6 dB around 200 uA, in 2 dB steps. It writes
``doc/im3_record.csv``. The product is taken against the model's output
for a 200 uA tone at 1 MHz, as in row ``im3``, and the intercept refers the
product to the input through the 1 MHz transimpedance, from the -10 dB
point.

=========  =======  =======  =======  ======
corner     -10 dB   0 dB     +6 dB    IIP3
=========  =======  =======  =======  ======
tt         -96.7    -66.2    -46.1    9.3
ss_cold    -97.8    -67.3    -47.2    9.9
ss_hot     -95.2    -64.6    -44.6    8.5
ff_cold    -99.6    -69.1    -49.2    11.0
ff_hot     -88.7    -57.6    -34.2    5.9
=========  =======  =======  =======  ======

IM3 is in dBc and the input intercept in mA of blocker current. The slope
is 3.0 dB/dB at the low levels and steepens above 0 dB, to 3.5 dB/dB
between +4 and +6 dB (4.7 at ff_hot), so the intercept taken at 200 uA
would read lower. The model holds no term beyond the cubic, so the
steepening must come through the loop. We take it to be the cubic's own
compression of stage 1 at 20 and 39 MHz, which raises Zin and so the swing
at the pair, but the record keeps no input swing to show it. The whole
record took 2.1 minutes on five cores.

Input impedance without the mixer network (R7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/tical.toml ac --corner tt --at mixer=0,1`` gives
86.5 ohm at 20 MHz both with and without the mixer's 1 kohm and 5 pF
(extracted), so the sense sources leave the mixer's own admittance out.

Bench times
~~~~~~~~~~~

Wall time of one ``signoff sim signoff/tical.toml BENCH --corner tt -j 1``
with the extracted core, while the other benches ran beside it.

============  =======  ====================================
bench         time     note
============  =======  ====================================
ac            10 s     three runs, 1.62 and 1.98 V as well
noise         7 s
loop          6 s
psr           58 s     30 mismatch samples
tran          46 s
startup       60 s     100 ns ramp and 6 us
startup_slow  94 s     5 us ramp and 6 us
model         35 s     three transistor runs, two model runs
============  =======  ====================================

In ``signoff run signoff/tical.toml`` the rows took 264 s and the three
circuit faults 94 s, and ``signoff run signoff/tical_core.toml`` took 25 s,
with DRC, LVS, extraction, three ac runs and the layout fault. One
``.ci/run`` on a clean clone with an empty HOME took 452 s on 8 cores,
tests, fit, sizing, drawing, extraction and the model's compile included.
