TICAL design notes
==================

Each failure met while designing TICAL is kept here with its cause and its
fix, in the order in which it was met. Figures name the run that made them
and whether they come from the schematic, the extracted core or the model.
The first circuit was never drawn, so its figures are schematic figures.
Since tical_core is drawn, "extracted" figures come from Magic's
capacitance extraction of ``build/gds/tical_core.gds`` with each
transistor's fingers merged into one device (``make extract``), beside the
schematic bias block, feedback networks and aggressor. Since the gain step,
tical_feedback is drawn too and extracted the same way, and the
schematic blocks beside the two extractions are the bias block, the
gain decoder, the code-3 sinks and the aggressor. The receiver's mixer, LO
drivers and gate bias are schematics with estimated wire loads.

Enable, start-up and the crossing repairs
-----------------------------------------

TICAL and the receiver gained the pin en (static CMOS at vdd, high = on).
With en low, ``tical_bias`` pulls vbn, vbcn and vbn2 to vss and vbp to vdd
and takes the reference current to vss through a switch of its own,
``tical_sink`` holds both outputs at vdd, each LO driver's first stage (now
a NAND of lo and en) holds its coupling capacitor's driven plate low, and
``tical_lobias`` holds vlo at vcm. ``tical_lobias`` now sets vlo from vcm
through its Kelvin sense vlo_s, with a guard loop that holds vlo at or below
1.294 times the sensed average of the four mixer nodes. The core gained a
Miller capacitance switched in at codes 2 and 3. Unless a note says
otherwise, figures come from ``signoff sim signoff/tical.toml`` runs at the
five corners with the TIA core and feedback networks extracted and the
other blocks as schematics.

Off state too slow to reach
   With only the bias switches, the outputs floated. At tt they were still
   80 mV short of vdd 0.9 us after the supply ramp and drew 0.78 uA while
   leakage of the stage-2 drivers charged them, against 2.4 nA at the off
   operating point. Two 2/0.5 um PMOS pull-ups in ``tical_sink`` hold the
   outputs at vdd while off; the off bench then reads 0.009 to 0.022 uA
   beyond the reference at four corners and 0.69 uA at fs_hot, where the
   bias mirrors' PMOS with their gates at vdd leak.

Off current biased by the aggressor
   The off bench read -0.011 uA at tt and -0.045 uA at ff_cold, because the
   aggressor's ripple current through the sensed rail leaves a residue of
   24 to 54 nA of either sign in the window's average. The off bench holds
   the aggressor still; the wake-up bench keeps it, which moves its figure
   by 0.1 ns.

Outputs held at vss while off (tried and dropped)
   Review case Q1 proposed holding the outputs, and so the mixer nodes, at
   vss while off, with pull-ups on the stage-1 outputs inside the core to
   keep the stage-2 drivers off. Drawn and extracted, that took the off
   current to 2.15 uA at tt and 145.5 uA at fs_hot (off bench), because the
   two 180 um pfet_01v8_lvt drivers then leak with vdd across them, where
   the outputs at vdd leave them no drain voltage. The change was reverted.

Gates at vss while off, and en rising with the LO running (review case Q1)
   The first off state pulled vlo to vss, so the gates sat at 0 V against
   mixer nodes at vdd: exactly 1.98 V of oxide at 1.98 V while off. When
   en rose with the LO running, the gates' average relaxed towards a vlo
   still near 0 V and their low level fell below 0 V while the channel was
   still at vdd (2.0 to 2.4 V of gate to drain in the review's scratch
   deck). Holding the outputs at vss instead was dropped (above). vlo is
   now held at vcm while off, through a 2/0.15 um transmission gate, and a
   4/0.15 um switch cuts the divider so that vcm feeds it nothing. The en
   cycle from the operating point with en low (``signoff sim`` of the
   sequence bench at on_at 10 ns and off_at 250 ns, a scratch
   configuration, schematic blocks with the core and feedback networks
   extracted) then gave 1.35 to 1.87 V over en's rise at the five corners,
   1.87 V at fs_hot. The worst moment was 100 ns after the edge: the
   80 uA sink pulled vlo down to 0.47 V at 8 mV/ns while the error
   amplifier's 10 uA tail slewed the pass gate down from vdd through the
   1 pF Miller capacitor, 1.1 to 1.3 V in about 90 ns, with the channel
   still near vdd. A 20 uA sink instead cost 7 deg of the guard loop's
   margin (37.9 deg at ss_hot, against 45); 20 uA tails alone gave 1.70 V
   at fs_hot and an lvt pass device alone 1.65 V. Both, with the guard's
   tail at 20 uA too, give 1.51 V at fs_hot and 1.27 V at tt, with vlo
   falling no lower than 0.75 V, and leave 56.5 deg on the main loop and
   52.6 deg on the guard loop (ff_cold), against 61.8 and 59.7 before.

Gate bias following the sensed common mode
   The first cell set vlo to 1.22 times the sensed average, as planned. At
   power-up the TIAs' common mode runs up to the rail for about 200 ns at
   every corner, vlo followed it to 1.85 V and lagged when it came back,
   which gave 2.117 V of oxide at 277 ns at fs_hot (rx_startup at 300 ns)
   and 1.807 V at tt. A clamp at 1.29 vcm with a 36/0.5 um pass device in
   series left vlo only 150 mV above vcm at ss_cold and cut the loop's
   margin to 44.0 deg at ff_cold; a 72/0.15 um series device and 8 kohm in
   place of 3 kohm in the zero gave 59.4 deg. With the sensed average on
   the main loop and vcm on the clamp, vlo sat at the clamp 100 ns after
   the channel had settled (1.599 V of oxide at fs_hot). The roles were
   swapped: vcm drives the main loop and the sensed average the guard,
   which gives 1.536 V at fs_hot. With the channel near 0 V the guard's
   NMOS pair runs out of headroom and vlo stops at 0.41 to 0.55 V (the cell
   alone); a PMOS-pair guard and a sub-uA pull-up on the guard's output
   were tried and reverted.

Start-up protection that power-up does not exercise
   The review expected the channel to lag vlo at power-up (case N3). In
   this TIA it leads: the outputs, and through Rf the inputs, overshoot
   towards vdd while the CMFB starts, and vlo rises at about 10 mV/ns. The
   largest oxide voltage of the start-up bench is that of the settled
   receiver near the end of the run (1.22 to 1.54 V), and the planted fault
   that gives the guard vcm in place of the sensed average reads the same
   1.412 V at tt, so row ``rx_startup_oxide`` does not catch it. The guard
   is judged instead on a bench of its own, ``rx_guard``: the gate bias,
   the four drivers and the mixer with the four mixer nodes held at 0.7 V,
   where the guard sets vlo. Row ``rx_guard_ratio`` holds vlo at most 1.33
   times the nodes' average (the cell sets 1.294; 1.305 to 1.311 at the
   five corners) and catches the fault at 1.568 (tt, schematic), and row
   ``rx_guard_pm`` gives the guard loop's margin, broken at vlo_s as the
   main loop is (review case Q5).

LO driver with the en gate
   A NAND first stage with the old sizes widened the pulses (on-time 26.8%
   at tt, 21.4 ps of overlap at sf, -40 C, 1.98 V, high passives) with a
   10.5/10.5 um stack, and an 8/8 um stack narrowed ss_hot to 21.5% with
   14.0 ps of overlap still. The stack moves the first stage's threshold
   and its lo_b fall, so the whole chain was sized again with it in place,
   on a scratch deck of the four drivers into the mixer's gates with the
   baseband held at vcm. Four-inverter chains took the on-time at ss_hot to
   0 to 19% at 5.2 to 7 mW, because their middle stages are too slow for a
   104 ps pulse at 1.62 V. Doubling the second stage alone took the overlap
   to 0.9 ps but the ss_hot on-time to 14% and the conversion down by 4 dB.
   An ideal drive would gain only 1.33 dB at ss, 85 C, 1.62 V, and at edges
   near 36 ps a wider pulse gains at most 0.3 dB, so the conversion needed
   faster edges and wider switches, not duty.

Conversion at slow 1.62 V and overlap at cold 1.98 V (N1, N5), first attempt
   The switches went from 24 to 32/0.15 um, which takes the on-resistance
   at the top of the gate pulse at ss_hot from 67 to 51 ohm. The chain
   scaled 1.33 times for them met the conversion but took the overlap to
   16 ps, so the second stage's NMOS went to 12.5 um and the gate now falls
   faster than it rises (19 against 30 ps, 20 to 80%, at sf, -40 C, 1.98 V),
   as review case P5 asks. The first stage's PMOS is 43.2 um, the second
   stage's 29 um and Cc 0.45 pF. The rx bench gives 55.58 dBohm at ss,
   85 C, 1.62 V (54.72 before) and 55.92 at ss, -40 C, 1.62 V, both with low
   passives, and 8.77 ps of overlap at sf, -40 C, 1.98 V with high passives
   (12.95 before), 7.70 ps with low passives and 5.91 ps at ss, -40 C,
   1.98 V. The LO power at tt is 5.92 mW against 6 mW, and 7.25 to 7.65 mW
   at ff_cold and fs_hot (printed). The rx bench at tt takes 5 min 43 s,
   against 4 min 39 s before, because the faster edges add time steps.

Off current of the receiver at 10 ps steps
   The receiver's off bench first stepped as the rx bench does (at most
   10 ps) and read 9.5 to 12.4 uA flowing back into vdd_lo at the five
   corners. The same 20 ns at 1 ps steps reads -0.035 uA at tt; a scratch
   deck of one driver shows the stack node of each NAND charging on the
   first LO pulses and the integration error of the 10 ps steps on the
   drivers' edges. The bench now steps at 1 ps and averages the last 24 LO
   periods; a run takes about 4 minutes a corner.

Bench times of the modes
   Single runs, timed on this machine while other runs shared it: the
   off bench on tical alone 7 s of ngspice (25 s with signoff's set-up),
   the wake-up bench 43 s (62 s), the gate bias's loop 3 to 11 s, the
   receiver's off bench about 4 minutes a corner at 1 ps steps, and the
   power-up bench 12.2 to 14.7 minutes a corner for 400 ns with the LO
   running (a first 60 ns run at tt took 78 s and 300 ns 6.5 minutes), and
   the guard loop's bench about 20 s a corner. The
   power-up bench is the longest of the sign-off run. The whole sequence
   (1.1 us from power-up and 0.6 us from the off state) is a record.

Sequence record on the final gate bias
   The first power-up runs of ``make rx-record`` gave no figure: the
   measurement's phases started at 0 s, and a run from 0 V with uic has
   its first sample a step later. The phases now start at the run's first
   sample. A wake-up that never settled read the window's length and would
   have passed against 1 us, so the record now counts a wake-up only when
   the outputs stay within 10 mV for the window's last 10 ns. With that,
   the fs_hot runs read unsettled after en's rise: the outputs' common
   mode comes within about 10 mV of vcm near 300 ns after the edge, but
   then carries ripple at four times the LO, the mixer's commutation
   (9.6 GHz, 6.8 mV amplitude, -6 to +14 mV about vcm from 1.0 to 1.1 us
   of the power-up run), which never stays inside the 10 mV band that the
   wake-up row of tical alone (no LO) uses. No attempt has been made on it
   yet; it stands in ``signoff/pending``. The oxide stays within 1.98 V in every phase of the six runs
   (figures in ``doc/rx_sequence_record.csv`` and the README).

Crossings on the final circuit
   ``make crossings`` ran every bench it lists (ac, loop, startup, step,
   fullscale, off, wakeup, rx, rx_loop, rx_bias, rx_guard and rx_startup)
   at the fourteen crossings on the circuit with the enable, the
   transmission-gate Miller switch and the final gate bias, with the
   core and feedback networks extracted and the other blocks as
   schematics. Every row holds there but two that the specification
   limits at typical only: supply power (9.21 mW at fs, 1.98 V, -40 C, low
   passives) and LO power (7.88 mW at ff, 1.98 V, 85 C, low passives). The
   least margins are 60.4 deg differential and 46.2 deg common-mode at
   codes 1 to 3, 52.96 deg on the gate bias's loop (ss, 1.62 V, 85 C, low
   passives) and 48.84 deg on its guard (sf, 1.98 V, 85 C, low passives),
   the conversion is at least
   55.58 dBohm, the overlap at most 8.81 ps and the oxide of the running
   receiver at most 1.912 V (sf, -40 C, 1.98 V, high passives). The signoff
   command exits non-zero for the two typical-only rows.

make check on a clean clone
   ``.ci/run`` on a clean clone with an empty HOME took 55 minutes on this
   machine's 8 cores and failed: with every bench of the three
   configurations side by side, the rx run at ff_cold, about 6 minutes
   alone, had not finished after its 20-minute time-out, so the rx rows
   had no ff_cold figure and the planted fault swapped_lo_phases found its
   row failing without the fault. The core's and the feedback networks'
   configurations and the tests passed. rx_startup's runs started 11
   minutes into the run. Listing the longest benches first does not
   change that: a two-minute start of ``signoff run --only spec`` with
   rx_startup, rx and rx_off listed first still started the ac and psr
   runs first, which suggests that signoff orders its runs by the rows,
   the locked file's first, so the order was put back. The rx bench's
   time-out is now 45 minutes; no run has tried it yet.

make size with the enable
   The half-circuit deck of ``make size`` left en unconnected, where ngspice
   settled it at 1.61 V, and it took the new Miller capacitance's own node
   as an AC ground, which put 0.8 pF from the nulling-resistor node to
   ground at code 0: the predicted Zin at ss_hot rose from 106.2 to
   114.8 ohm. The deck ties en to vdd and the node is part of the half
   circuit.

Code-2 and code-3 margin, fourth attempt (compensation that follows the code)
   The three earlier attempts changed the slices' capacitance and the
   code-3 sink current. At codes 2 and 3 the legs raise the loop's feedback
   factor at crossover by about half, while the op-amp's GBW stays that of
   code 0, so the fourth attempt lowers the GBW with the code. A scratch
   run with Cc 1.5 times larger at every code (schematic core, loop bench at
   ff, 1.98 V, 85 C with low passives, code 3) took the differential margin
   from 56.6 to 68.1 deg. The core now carries 0.8 pF more Miller
   capacitance a side in series with a switch at the output, on at codes 2
   and 3, and ``make core`` draws the new devices in two rows of their own
   above the Miller capacitors (DRC and LVS clean). The switch was first a
   40/0.35 um pfet_01v8_lvt on the leg-2 enable en2_b. With the core and
   feedback networks extracted, the least differential margin over codes 1
   to 3 is 60.1 deg (ff, 1.98 V, 85 C, low passives, code 1) and the least
   common-mode margin 46.0 deg (ss, 1.62 V, 85 C, low passives, code 1),
   over the five corners and the fourteen crossings (``signoff sim
   benches/crossings.toml loop ac step`` at every code). At code 0 the
   margins moved by at most 0.4 deg (70.2 and 54.0 deg at tt) and Zin at
   20 MHz by 0.8 ohm (112.4 ohm at ss_hot). The code change still settles
   within 63 ns. The model bench's code-3 comparison, which the fitted
   code-0 op-amp cannot follow, reads up to 0.16 dB (ff_cold) instead of
   0.10 dB; it is printed and judged by no row. Review case Q6 then showed
   that the PMOS alone, with its bulk at vdd, reaches 8 to 94 kohm at -40 C
   and 1.98 V once a full-scale swing takes the output to 0.8 or 0.7 V, so
   the added capacitance drops out at the bottom of the swing. The switch
   is now a transmission gate with a 20/0.15 um nfet_01v8_lvt on en2, which
   the decoder exports; the core is 218 x 256 um. With it, ``make
   crossings`` gives at least 60.4 deg of differential margin (ff, 1.98 V,
   85 C, low passives, code 1) and 46.2 deg of common-mode margin (ss,
   1.62 V, 85 C, low passives, code 1) over codes 1 to 3 at the fourteen
   crossings, a largest step error of 0.384 dB and HD3 at full scale of at
   most -52.2 dBc.

Gain step at sf, -40 C, 1.98 V (first attempt)
   The legs' PMOS switches have their bulk at vdd, so at 1.98 V and -40 C
   with a slow PMOS their on-resistance is highest, and the step from code
   0 to 1 was 5.45 dB (0.551 dB of error) with low passives. Over the five
   corners and fourteen crossings the first step ran from 5.45 to 6.05 dB,
   so the 986 ohm unit left the errors one-sided. The unit is now 939 ohm
   (L 15.29 um), which puts the steps between 5.62 dB (sf, -40 C, 1.98 V,
   low passives) and 6.26 dB (fs, 1.62 V, 85 C, high passives); the worst
   error is 0.384 dB, and 0.262 dB at the locked corners (fs_hot), where it
   was 0.109 dB. The shorter unit cost 0.4 deg of differential margin at
   code 3 before the switched Miller capacitance above.

Receiver baseband
-----------------

The receiver puts a quadrature 25% passive mixer in front of two TICAL
channels, I and Q (``tical_rx``). Eight nfet_01v8_lvt switches of
24/0.15 um (``tical_mixer``) sit at the TIAs' 0.9 V input common mode, with
a 5 pF capacitor on each baseband node. Each of the four LO phases drives
its pair of gates through a two-inverter chain and a coupling capacitor Cc
(``tical_lo``), and a bias resistor Rb holds each gate's average at vlo,
1.222 vcm or about vcm + 0.2 V, which ``tical_lobias`` makes from vcm and a
20 uA reference. The chain was sized on a deck of one phase and two switches
at ss_cold and fs_hot, then on a deck of the four phases with the baseband
held at 0.9 V, and then ran the short receiver bench (``rx``, 170 ns, code
0, the TIA core extracted) at the five corners. Figures below name their
run; unless a note says otherwise they come from the rx bench with the
extracted TIA core and feedback networks beside the schematic mixer, LO
drivers and bias.

Gates at vlo (F4, M2)
   With the gates' average at vcm, a gate driven to vdd is near threshold
   at 1.62 V (review case F4). With vlo at 1.222 vcm the gate swings from
   about 0.68 to 2.30 V at tt, so VGS is about 1.4 V when on and -0.2 V
   when off. vlo sits 197 to 199 mV above vcm at the five corners (a
   scratch deck of the bias cell alone).

LO chain, first cut
   The first chain, with a PMOS to NMOS ratio of 2.5 in its first
   inverter, widened the pulse by 12 to 16 ps at ss_cold, because its
   threshold sat low against the divider's slow 50 ps edges. A ratio near
   5.5 moved the threshold to mid-supply. At ss_hot the first inverter's
   3 um NMOS left lo_b at 0.26 V within the 104 ps pulse, and 3.5 um pulled
   it down. With the four phases together the on-time at ss_hot fell to
   19.3%, because of the 20 fF LO line on each gate and about 70 mV of
   bounce on vdd_lo and vss_lo where two phases switch at once. Without
   local decoupling vdd_lo bounced by about 100 mV, so each driver carries
   about 10 pF of MOS capacitance between vdd_lo and vss_lo.

Conversion at ss_hot
   The first receiver run gave 54.6 dBohm at ss_hot, under the 55.5 dBohm
   of row ``rx_conversion``, against 56.2 to 57.2 dBohm at the other
   corners. The TIA's own transimpedance at 10 MHz (ac bench) would give
   58.5 dBohm there with ideal switches, so the switches and the LO lost
   3.9 dB, against 0.7 to 1.7 dB elsewhere. The first inverter drove the
   second at a fan-out near 8, so the chain took about 110 ps and the
   104 ps pulse came out triangular, peaking at 1.41 V of 1.62 V. The
   first inverter is now 1.5 times larger and the switches are 24 um, over
   the plan's 16 to 20 um, which takes the switch resistance at ss_hot from
   about 95 to 71 ohm and the loss to 2.3 dB (56.23 dBohm). The faster
   first stage made the rising path quicker than the falling one, so the
   pulses widened and overlapped by 11 to 14 ps. The second inverter's NMOS
   went from 5 to 6 um, which balances the on-time at ss_hot against the
   overlap at ff_cold.

Oxide at the LO's start
   The gates start at vlo with Cc charged for a low drive, so the first
   pulses reach about vlo + k vdd before Rb Cc brings the average down. At
   fs_hot that gave 2.00 to 2.03 V from gate to channel, over the 1.98 V
   limit, while the settled window held 1.61 V. Row ``rx_oxide`` is judged
   over the whole run from the LO's start. Cc went from 15 x 15 to
   14 x 14 um, which with the larger switch gates gives k near 0.88 and
   1.92 V at fs_hot.

Settling of the gates' average
   The gates' average still moved by up to 19 mV across the window
   (fs_hot). Rb Cc was 25 to 30 ns in place of the planned 10 to 20 ns, and
   vlo's own loop recovered slowly: when the LO starts, the four Rb
   currents (up to about 80 uA) exceeded the bias cell's 40 uA sink, its
   pass device turned off, and the error amplifier at about 1.5 MHz took
   over 100 ns to recover. Rb is now 20 um long (Rb Cc near 10 ns), the
   sink 80 uA and the amplifier's tail 10 uA, with a 1 pF Miller capacitor.
   That alone rang (a 12 mV dip with an 80 ns period), so a 3 kohm resistor
   in series with the Miller capacitor adds a zero; an AC run of the loop
   gives 55 to 61 deg of margin at 7 to 12 MHz at the five corners. A
   160 uA sink left vlo only 65 to 170 mV above vcm at ss_cold, because the
   pass device's current density was far from the mirror's. The drift is
   now at most 2.9 mV (fs_hot).

Loops with the mixer attached (F3)
   The loop bench of the I channel with phase 0's switches held on and the
   others off (``rx_loop``) gives 60.7 deg differential and 53.4 deg common
   mode at ff_cold, the worst corner, against 65.6 and 51.1 deg with the
   specification's mixer source (18 um switches, before the LO rework).
   The held switch cannot translate the 1 kohm source to baseband, where
   the 10 pF coupling is open, so the channel sees almost no source
   resistance and its differential margin drops by about 5 deg. The
   switching mixer presents about 0.8 kohm instead, so the held bench is
   the pessimistic one. The Norton resistors go to ground on each side,
   which adds about 1.5 deg of common-mode margin against a floating
   2 kohm (51.8 deg at ff_cold). Switches of 12 and 28 um moved the margins
   by at most 0.2 deg.

Noise estimate
   ngspice has no periodic noise, so the noise at the RF port is estimated
   by .noise with phase 0 held on (``rx_noise``). The 10 pF coupling is
   replaced by 1 uF there, because at 1 MHz 10 pF would block the path that
   the real 2.4 GHz current takes, and the estimate would read 59 in place
   of 5.8 pA/rtHz at tt. The held switch passes the current with a gain
   near 1, while the switching mixer converts with sqrt(2)/pi, so the same
   output noise referred through the mixer reads about 2.2 times (6.9 dB)
   higher, before the noise that the LO folds in. Row
   ``rx_noise_estimate`` therefore refers the held bench's output noise
   through sqrt(2)/pi, 12.6 pA/rtHz at tt and 13.8 at ss_hot, and the held
   figure is printed beside it (review case N2).

Bench length and time (M3)
   A 0.1 us run of the rx bench at tt took 1 min 58 s on one thread
   (about 100 s of ngspice, first LO version), and a 0.2 us run 4 to 6
   minutes: tt 4 min 51 s, ss_cold 4 min 29 s, ss_hot 5 min 28 s, ff_cold
   5 min 41 s and fs_hot 4 min 11 s. The bench steps with
   ``tran 5p 170n 0 10p`` and gear, because trapezoidal integration rang
   on the LO edges and the package. A 5 ps maximum step moved the
   conversion by 0.03 dB, the on-time by 0.03% and the LO power by 1.3%,
   and took half as long again; a 20 ps step saved 6% of the time and
   moved the overlap by 0.3 ps.

   The first full sign-off run with the receiver took 16 minutes for the
   rows and 22 minutes for the faults, while ``make crossings`` ran beside
   it, because the planted LO fault reruns the rx bench at every corner,
   two corners at a time. With Rb Cc now near 10 ns the gates settle well
   inside 70 ns, so the bench runs 170 ns with its window from 70 ns, and
   the aggressor is held still in it: at tt and ss_cold the aggressor had
   added 5 to 15% to the run's time and moved no figure by more than 2 mV
   of oxide voltage or 0.2 ps of overlap. The shorter settling moved the I
   and Q phase by up to 0.3 deg (90.01 to 90.20 deg in the sign-off run)
   and leaves the gates' average drifting by up to 9 mV across the window
   (fs_hot), which moves the on-time by well under 0.1%. The records were run
   before this change, with the aggressor running; the image record keeps
   its 200 ns run through its own configuration.

Records (M3, M4)
   ``make rx-record`` ran the three records at transistor level on the
   final cells in about 70 minutes on six cores (``signoff sim
   benches/rx_records.toml``, the TIA cores extracted). The IM3 product at
   1 MHz of two 200 uA blockers at LO + 20 and LO + 39 MHz is -68.3 to
   -75.3 dBc against a 200 uA wanted tone at LO + 3 MHz in the same 1.1 us
   run, worst at ss_cold, where the plan expected about -64 dBc from the
   switches. Ten mismatch samples at tt give 47.2 to 69.2 dB of image
   rejection, with I and Q within 0.07 dB and 0.2 deg. At full scale
   (0.4 V peak) HD3 is -61.4 dBc at code 0 and -50.8 dBc at code 1 (ss_hot).
   At codes 2 and 3 a 1.6 mA tone gives only 0.16 to 0.35 V peak with HD3
   near -44 to -48 dBc, so the -40 dBc current (2.1 to 3.2 mA) lies beyond
   the levels run and is extrapolated, as the record marks. The image
   record first computed its rejection with the cosine of the I and Q phase
   itself, which gives 0 dB for any pair near 90 deg; it takes the phase
   error from +90 deg instead, so that a Q channel at -90 deg reads as
   converting the image.

Review of the receiver as built
   The receiver took its switches past the plan's budget, so it was
   reviewed by a reviewer who saw only the specification, the plan and an
   amendment with the receiver's sizes, benches and figures (review cases
   N1 to N6). Three crossings were added for it to ``make crossings``:
   ss, 85 C, 1.62 V with low passives (the least conversion), and ss and
   sf at -40 C and 1.98 V with low passives (the longest overlap). The
   crossing run (``make crossings``: rx and rx_loop beside the TIA's
   benches, extracted core, with the rx bench still at 200 ns and the
   aggressor running, before the change under "Bench length and time")
   gave the receiver's figures below: conversion in dBohm, I and Q phase
   in deg, on-time in %, overlap in ps, oxide in V, LO power in mW, output
   common-mode error in mV and the two margins in deg.

   ::

      crossing           conv   phase  on     overl  oxide  LO    CM   PMdm  PMcm
      ff_hot_1v62_high   57.34  89.94  23.04   0.00  1.572  3.47  0.2  66.6  59.4
      ff_hot_1v98_low    56.42  90.00  23.84   0.74  1.838  5.50  3.0  57.3  49.7
      fs_cold_1v62_low   55.71  90.01  23.86   3.26  1.564  3.19  3.6  58.6  50.1
      fs_cold_1v98_low   56.19  90.01  25.47   6.44  1.858  5.01  1.0  59.7  50.3
      fs_hot_1v62_high   56.57  89.92  22.85   0.00  1.554  3.31  1.2  66.1  57.6
      sf_cold_1v62_high  57.41  90.02  24.08   4.91  1.519  3.19  4.5  69.4  67.1
      sf_cold_1v98_high  57.75  89.98  26.90  13.05  1.910  5.09  1.4  69.8  66.9
      sf_cold_1v98_low   56.30  90.01  26.58  11.83  1.830  5.00  1.4  63.3  55.4
      sf_hot_1v62_low    55.79  90.00  23.02   0.84  1.478  3.29  1.0  57.7  52.3
      sf_hot_1v98_low    56.37  89.99  25.01   6.29  1.813  5.28  1.9  58.9  50.7
      ss_cold_1v62_low   55.50  90.01  23.68   3.16  1.507  3.08  4.5  61.2  52.5
      ss_cold_1v98_low   56.14  90.01  26.22  10.24  1.850  4.93  1.8  62.6  52.8
      ss_hot_1v62_low    54.73  90.01  22.21   0.00  1.451  3.13  1.8  57.3  49.1
      tt_1v62            56.68  89.98  23.68   2.93  1.540  3.27  2.1  63.6  56.0

   Five figures miss. The conversion is 54.73 dBohm at ss, 85 C, 1.62 V
   and 55.496 dBohm at ss, -40 C, 1.62 V, both with low passives. It is
   taken at 10 MHz, where the TIA with low passives has lost about 1 dB of
   its 1 MHz transimpedance, and the plan's own extremes (-1.3 dB of
   transimpedance and 2.6 dB of switch loss) already give 55.2 dBohm at
   low frequency. Neighbouring gates overlap by 13.05, 11.83 and 10.24 ps
   at sf with high and low passives and at ss with low passives, all at
   -40 C and 1.98 V, against 10 ps. The fixed vcm + 0.5 V level sits lower
   in the larger swing, and the slow PMOS widens the pulse. Both trade
   against each other through the chain, and against the LO power through
   the switch width. The same run gives a gain step error of 0.551 dB at
   sf, -40 C, 1.98 V with low passives (0.5 dB limit), where the legs'
   PMOS switches have their highest on-resistance against the low unit
   resistors, and adds ss, 85 C, 1.62 V with low passives to the crossings
   where the differential margin at code 3 misses (51.7 deg). They stand
   in ``signoff/pending``. No attempt was made on them after the review,
   because each change to the switches or the chain reruns the records.

Start-up of the receiver (N3)
   vdd_lo and vdd are separate pins, so nothing orders the LO against the
   TIAs. With the LO running while the TIAs start from 0 V, the switches'
   channels sit near 0 V while vlo is already up, and the review's scratch
   run puts 2.1 to 2.8 V across the gate oxide. The rx bench starts from
   the operating point and cannot see this. The fix (holding the chains
   until the TIAs settle, or vlo from the sensed baseband common mode)
   changes the receiver's blocks and stands in ``signoff/pending``.

Rerunning a run folder by hand
   Rerunning a signoff run folder's ``run.sp`` directly in ngspice stopped
   on "could not find a valid modelname" for the extracted feedback
   devices, because signoff runs ngspice with ``ngbehavior=hsa``. A
   ``.spiceinit`` with ``set ngbehavior=hsa`` in the copied folder fixes it.

Gain step
---------

The gain step takes the transimpedance from 66 dBohm (code 0) to 60, 54 and
48 dBohm through three switched legs a side in ``tical_feedback``, decoded
from att0 and att1 by ``tical_gain``. At code 3 a 0.4 V peak output drives
1.6 mA a side through 125 ohm, more than stage 2's 1.5 mA class-A source
can sink, so ``tical_sink`` adds about 1.15 mA a side at code 3 only. We
sized one leg's switch at ss_cold first, then ran the code-3 loop, full-scale
and step benches on the schematic at the five corners (``signoff sim
signoff/tical.toml loop fullscale step --schematic --at code=0,3``), drew
both blocks, and ran everything on the extractions. Figures are schematic
figures from those runs unless a note says otherwise; the final figures are
in the README and the datasheet.

Switch type (G1)
   A scratch ngspice run of one switch at 0.9 V, 5 mV across it, gave per
   10 um of width 0.11 to 15.0 kohm for an nfet_01v8_lvt at L 0.15 um with
   its gate at vdd, 1.14 to 2.45 kohm for a pfet_01v8_lvt at L 0.35 um
   with its gate at vss, and 0.10 to 2.1 kohm for the two as a
   transmission gate, over the five locked corners. The PMOS keeps a VSG
   of 0.9 V at any supply, so it spreads 2.2 times where the NMOS spreads
   140 times, and it needs no complement. Its least length is 0.35 um
   (the kit has no pfet_01v8_lvt model under that), and a pfet_01v8 at
   0.15 um is near 10 kohm per 10 um at tt.

Full scale at ss_cold
   The first cut had Rf's switch held on in series with Rf, so that every
   branch had the same on-resistance to resistance ratio. The full-scale
   bench gave -35.7 dBc of HD3 at ss_cold at code 0 and -31.3 dBc at code
   3, against -40. The same deck with the switchless network of the
   signed-off circuit gave -86.5 dBc, and with Rf's switch ten times wider
   -55.0 dBc, so the switch made the distortion. Its on-resistance moved
   at twice the tone frequency because the virtual grounds did: the output
   common mode sagged from 0.904 to 0.835 V at each output peak (0.912 to
   0.879 V at tt), and the inputs follow it through the feedback branches.
   The sag was there in the signed-off circuit too, where a linear
   feedback network hid it. A DC check of the CMFB alone showed why: a
   pure 55 mV drop of the output common mode moves cmo by 111 mV at
   ss_cold, but the same drop at an output peak (outp 0.16 V above vcm,
   outn 0.27 V below) moves it by 7 mV, because each DDA pair is steered
   fully once its input passes about 0.1 V. Wider DDA pairs halved the
   DDA's own even-order error but could not widen its range. The DDA now feeds
   both sensing gates from the outputs' average through two 10 kohm
   res_high_po resistors (W 0.69, L 20 um), so the pairs see only the
   common-mode error. With them the HD3 at 0.4 V peak was -69.8 dBc at
   ss_cold at code 0 and -65.0 dBc at code 3, with both loops' margins
   unchanged or higher. The averager loads the outputs with 20 kohm,
   beside 2 kohm of feedback, and passes no DC current.

Code change from 3 to 0
   The first code-change runs never settled after the change from code 3
   back to 0 at four corners (the window's 2 us), while the change itself
   settled in 57 to 156 ns against its own steady waveform. The full-scale
   tone held the output common mode 14 to 64 mV off vcm, the sag above.
   The averager mended it.

Rf's switch at high supply (H1)
   With the switches' bulk at vdd, their threshold rises with supply. The
   review measured a slice's switch at 229 to 243 ohm at sf, -40 C, 1.98 V
   against 108 ohm at ss_cold, which with res high took code 0 to about
   68.2 dBohm through Rf's held-on switch. Rf now carries no switch and is
   1026 ohm alone, as in the signed-off circuit, and the steps absorb the
   legs' spread: each leg's unit is 986 ohm, shortened by its switch's
   40 ohm at tt. With the first switch width the step error reached 0.66 dB
   in that case by hand estimate, so each slice's switch went from 238 to
   357 um, which gave 0.40 dB there on a scratch corner and 0.11 dB at
   ss_cold.

Code-3 margin
   Doubling the slice switches put about 10 pF of channel on each input at
   code 3, which with 125 ohm of feedback puts a pole of the feedback
   factor near 67 MHz, under its zero from Cf at 160 MHz (hand estimates). The differential
   margin at ff_cold and code 3 fell to 55.1 deg (60.9 deg with the first
   width). At 1.5 times the width it was 58.4 deg. A 1 pF MIM across each
   slice's resistor raises the feedback capacitance at the high codes only,
   because it sits behind the leg's switch, and brought the margin to
   62.2 deg; 1.5 pF gave 61.7 deg, because crossover rises with it.

Drawing the feedback networks
   ``make feedback`` draws the block with the core's row engine. The
   kit's MIM generator stops at 30 um a side, so each 8 pF Cf is six
   squares, which LVS merges. Switch units of nine fingers of 9.92 um make
   a diffusion that the KLayout deck refuses (licon.12), so the units
   have six fingers. A first floorplan routed each slice's net through
   the side trunks; a hand run of Magic's RC extraction at tt (outside
   sign-off) raised the transimpedance by 0.86 to 1.66 dB and gave a step
   error of 0.31 dB. Each resistor row now faces the switch row that takes
   its current, which left 0.26 to 0.55 dB and 0.12 dB in the same kind of
   run. signoff's own "rc" extraction of the block fails ("Magic wrote an
   unknown node, 0"), so the signed-off figures carry the wiring's
   capacitance but not its resistance, and the datasheet says so.
   Extracted finger by finger, the switches are 504 devices, and a
   full-scale run took 7 minutes instead of one, so ``make extract``
   merges their fingers as it does the core's.

Supply ripple row
   With both blocks drawn, row ``ripple`` read 5.7 mV at tt against at
   least 20 mV, from 35.4 mV before the gain step. The old figure was a
   single-sample spike of about 11 mV either way at each aggressor edge,
   and the switch arrays' several pF of junction between vdd and the
   virtual grounds now absorb it. The row is there to show that the
   transient benches see real ripple, so the aggressor's edges had to grow.
   Eight inv_16 into 800 fF each gave 22.2 mV, but made every transient
   six to seven times slower (tran 5 to 6 minutes a corner). A scratch
   comparison at tt showed that the ripple is set by the size of each edge
   and the run time by their number: one, two and four inv_16 stages into
   800 fF gave 22.4, 22.8 and 22.0 mV in 40, 59 and 102 s, against 5.7 mV
   in 79 s for the old chain, all run side by side. The chain is now two
   inv_16 into 800 fF, which switches the same charge each cycle as the
   old eight inv_4 into 200 fF, in edges four times as large.

Testbench notes
   ngspice reads ``power_$code.txt`` as the variable ``code.txt``, so the
   step deck writes ``power_{$code}.txt``. With a frequency sweep, .noise
   makes an integrated-noise plot after the spectrum, so the deck steps
   back one plot (``setplot previous``) before it writes the spectrum.

Crossings of the gain step
   ``make crossings`` now runs the ac, loop, startup, step and full-scale
   benches, each at every code its rows ask for, at the eight crossings of
   the repaired circuit and the three that review case H1 added, on the
   extracted core and feedback networks. It took 5.6 minutes on 8 cores.

   =================  =====  ====  =====  =====  =====  ======  ======  ====  =====  ======  =====  ========
   crossing           Zt     BW    Zin    PM dm  PM cm  dm 1-3  cm 1-3  step  HD3    settle  power  headroom
   =================  =====  ====  =====  =====  =====  ======  ======  ====  =====  ======  =====  ========
   ff_hot_1v62_high   67.49  12.8  115.0  73.6   57.6   65.3    56.8    0.07  -61.5  0.21    6.62   157
   tt_1v62            66.14  17.0  91.7   69.6   53.8   60.9    52.9    0.04  -66.2  0.21    6.80   151
   ss_cold_1v62_low   64.53  23.6  66.8   66.1   50.2   57.9    48.9    0.18  -63.0  0.21    7.03   150
   sf_hot_1v62_low    65.02  22.1  95.7   64.7   49.7   52.1    48.9    0.06  -57.1  0.25    6.45   114
   ff_hot_1v98_low    65.02  22.1  94.5   64.2   47.0   51.5    46.2    0.07  -53.5  0.21    8.33   199
   sf_hot_1v98_low    65.04  22.1  92.1   65.5   48.1   53.6    47.3    0.09  -63.1  0.23    8.15   172
   fs_hot_1v62_high   67.47  12.8  114.6  73.1   55.5   65.0    54.4    0.07  -59.8  0.23    7.00   189
   fs_cold_1v98_low   64.55  23.6  65.5   64.6   47.8   55.8    46.7    0.05  -68.9  0.22    9.21   203
   sf_cold_1v98_high  67.03  13.7  78.9   72.8   65.7   65.8    64.4    0.40  -57.7  0.25    8.45   147
   sf_cold_1v62_high  67.02  13.7  82.3   73.1   65.9   67.5    64.7    0.22  -63.4  0.26    6.61   112
   fs_cold_1v62_low   64.55  23.6  67.7   63.8   47.5   54.6    46.2    0.05  -65.8  0.25    7.26   169
   =================  =====  ====  =====  =====  =====  ======  ======  ====  =====  ======  =====  ========

   Zt is code 0 in dBohm, BW in MHz and Zin at 20 MHz in ohm at code 0, the
   margins in degrees at code 0 and the least over codes 1 to 3, step the
   largest step error in dB, HD3 the worst over the codes in dBc, settle
   the start-up time in us, power in mW at code 0, and headroom the least
   input-stack margin over the codes in mV. Every row holds at every
   crossing except two. Power at fs, 1.98 V, -40 C with low passives is
   9.21 mW, which the specification limits at typical only, so it stays a
   record. The differential margin at codes 2 and 3 misses 55 deg at the
   four crossings with low passives that are hot or slow in NMOS: 51.5 deg
   at ff, 1.98 V, 85 C (code 3), 52.1 deg at sf, 1.62 V, 85 C, 53.6 deg
   at sf, 1.98 V, 85 C and 54.6 deg at fs, 1.62 V, -40 C. There the loop
   crosses over near 126 MHz, where the feedback factor's pole from about
   13 pF on each input (the mixer's 5 pF and the on switches) against its
   zero from Cf lags most, and the extracted feedback networks cost 3 deg
   more than the schematic ones. Three attempts on the schematic at ff,
   1.98 V, 85 C (56.6 deg at code 3 as drawn) did not mend it: 2 pF a slice
   gave 56.7 deg, 2 pF on leg 3's slices alone 56.9 deg, and half as much
   again of code-3 sink current 59.1 deg but took the input-stack headroom
   at ss_hot and code 3 to 98 mV, under its 100 mV row. Smaller switches
   would bring back the step error of case H1, and a Miller capacitor
   switched by the code would change the drawn core. The misses stand in
   ``signoff/pending``.

Run times
   Times of single runs at tt inside the final ``signoff run
   signoff/tical.toml``, with eight runs side by side on 8 cores, from the
   run folders' file times:

   ============  =======  ==========================================
   bench         time     note
   ============  =======  ==========================================
   ac            2 s      each code and each supply is its own run
   loop          3 s      each code is its own run
   step          6 s      four codes in one run, ac and .noise each
   fullscale     19 s     each code is its own run, aggressor on
   codechange    13 s     aggressor held off
   tran          50 s
   startup       74 s
   startup_slow  218 s    the longest run
   model         26 s     fit at code 0 and the code-3 comparison
   ============  =======  ==========================================

   The whole ``signoff run signoff/tical.toml`` took 8.9 minutes (rows
   378 s, the four faults 153 s), ``signoff/tical_core.toml`` 30 s and
   ``signoff/tical_feedback.toml`` 56 s with its layout fault. ``.ci/run``
   on a clean clone with an empty HOME took 727 s on 8 cores, and its 323
   sign-off figures equal those quoted here.


Crossings of the signed-off circuit
-----------------------------------

The review of the signed-off circuit found the cases E1 to E7 on the
extracted core at crossings that no locked corner covered. The lock's fifth
corner became fs_hot (process fs, 1.98 V, 85 C, res and cap high) in place
of ff_hot. One case at a time was repaired on the extracted core with
``signoff sim signoff/tical.toml ac loop --corner fs_hot,ss_cold`` and the
like, then ran every bench at the five corners once (``signoff sim
signoff/tical.toml ac noise loop startup model psr --corner
tt,ss_cold,ss_hot,ff_cold,fs_hot``), then the crossings once (``make
crossings``). The figures below are extracted figures from those runs
unless a note says otherwise.

Process names of the kit
   The kit's library file describes ``fs`` as fast NMOS and slow PMOS, and
   the lock and the review use the same words, but its models do the
   reverse. A diode-connected device at 20 uA and 27 C (W 5, L 0.5 um)
   needs a VGS of 0.556 V at sf, 0.591 V at tt and 0.625 V at fs for
   nfet_01v8_lvt, and a VSG of 0.801, 0.671 and 0.543 V for
   pfet_01v8_lvt (scratch ngspice run of ``sky130.lib.spice`` with each
   section). So fs_hot has slow NMOS and fast PMOS, which is why the
   PMOS drivers need the least VSG there. The physics of E1 to E3 holds
   with the names as the models give them. The locked files are not ours
   to change, so the item stands in ``signoff/pending``.

Stage-1 loads at their knee hot (E1)
   At fs_hot the stage-1 loads kept 15.0 mV of VSD above VDSAT at 1.98 V
   and 38.9 mV at 1.62 V. Their VSD is the stage-2 drivers' VSG, which was
   0.317 V hot, while the loads (204/1 um at 380 uA) had a VDSAT of
   0.30 V. The loads were made three times wider at the same current
   (570/1 um, 48 fingers of 11.875 um, with a 30/1 um vbp diode and its
   two copies xpc and xpn2), which brings their VDSAT to 0.19 V hot, and
   later gave the drivers more VSG (see E4). The own row
   ``other_headroom`` is now at least 100 mV and reads 227 mV at fs_hot.
   Two drawings failed on the way. 72 fingers of 9.15 um made 12-finger
   units 15.8 um long, which the KLayout deck refuses (licon.12), and
   40 fingers of 14.25 um put the far end of the PMOS diffusion more than
   15 um from its n-tap (Magic's LU.3). The loads are now 24 units of four
   fingers. Their first layout as one long row of 5 um fingers grew the
   core to 358 um and cost 3 degrees of differential margin in wiring.

Common mode following the supply (E2)
   The output common mode rose 6 to 8 mV from 1.62 to 1.98 V at every
   corner (12.0 mV at fs_hot and 1.98 V), so row ``startup`` never
   settled there. Sweeping vdd in a scratch copy of the ac deck showed two
   terms. The CMFB output mirror was a self-cascode at L 0.5 um whose
   bottom devices run in triode. The top device's VSD follows vdd, and its
   DIBL raised the mirror ratio from 8.03 to 8.37 at tt, about 10 uA more
   into cmo. The loads added a smaller part at fs_hot, because the
   drivers' VSG fell with their own VSD and the loads lost 6 uA. With
   0.22 mS of DDA transconductance behind the 8:1 mirror, 1 uA at vc is
   about 4.5 mV of output common mode. The mirror's top devices are now
   L = 1.5 um over short, wide bottoms (10/0.35 and 80/0.35 um), which
   holds the ratio within 1.4% over the supply range. The fixed current
   was not touched. A first cut also made the DDA pairs six times wider
   for more loop gain, but with the other repairs in place that cost 1 to
   2 dB of IM3 at every corner and 3 degrees of common-mode margin, and
   the error was smaller without it (5.5 against 6.1 mV at fs_hot), so
   the pairs are back at 5.4 um. A cascode mirror with its own gate bias
   drifted only 0.35% but cost 12 to 20 degrees of common-mode margin
   (schematic). Row ``cm_error_supply`` now covers every corner and reads
   at most 4.4 mV (ss_cold at 1.62 V), and start-up settles within
   0.23 us at every corner.

Input devices and the res corner (E3)
   vbcn was the input replica's source plus a 14 kohm res_high_po drop
   plus the cascode replica's VGS. The drop falls 15% at res low, while
   the input devices' VDSAT rises from 80 mV cold to 122 mV hot whatever
   the process, so sf at 1.62 V and 85 C with low passives left them
   95.3 mV. The resistor is gone. The input replica xrep_c is now 172.8 um
   wide at 20 uA, 1/21 of the pair's current density, so its source sits
   above the tail by the difference of two VGS of the same device, which
   is the pair's VDSAT plus 30 to 50 mV at every corner. The cascode
   replica runs at four times the cascodes' 12 uA/um and adds about
   110 mV of VGS. Neither term holds a threshold or a sheet resistance.
   The input devices keep 135 mV at that crossing and 154 to 234 mV at
   the locked corners, the same at both res corners. Note that xcas_rep is
   only 0.84/0.15 um, so its threshold mismatch (about 15 mV sigma) moves
   vbcn directly. Its cost is 0.04 mW.

IM3 at fs_hot (E4)
   The stretch row ``im3`` read -56.6 dBc on the model and -57.1 dBc on
   the transistors at fs_hot. Zin at 20 MHz accounts for part of the
   spread between corners, but the fitted cubic gm3 was 68 mA/V^3 at
   fs_hot against 46 at ss_hot with the same gm1, because the blocker
   swing on the stage-1 outputs (about 20 mV at 20 MHz) moved the loads
   in and out of their knee. Attempts, each with the model bench at
   fs_hot (model / transistors, dBc):

   #. Loads three times wider (E1): -60.3 / -60.5.
   #. DDA pairs six times wider (first cut of E2): -60.0 / -60.2, and
      1.3 dB worse at tt. Undone.
   #. Drivers at 300/0.5 um: -63.6 / -63.6, but the differential margin
      fell to 58.2 degrees at ss_cold. Not kept, because the gain step
      will take about 10 degrees more at its highest code.
   #. Drivers at 180/0.35 um (8.3 uA/um): -61.9 / -61.9, with the
      differential margin up from 63.9 to 70.6 degrees at ss_cold, since
      the smaller gate lowers the stage-1 output capacitance. Kept.
   #. Drivers at 120/0.35 um: -61.9 / -61.9 at fs_hot and 1 dB worse at
      the other corners, with Zin 2 ohm higher. Not kept.

   Two probes on the schematic gave the other levers: 1.4 pF Miller
   capacitors in place of 1.6 pF took fs_hot from -61.7 to -63.4 dBc but
   cost 5.6 degrees of common-mode margin at ff_cold, and loads twice as
   wide again gave 1.8 dB. Neither is in the circuit. The row now reads
   -61.9 dBc at fs_hot and -63.3 to -67.8 dBc at the other corners, on
   the model and the transistors alike. The drivers' VSG at ss_cold is
   now 0.82 V, over the plan's 0.75 V, and the input stack still keeps
   154 mV there (row ``headroom``).

Merged and finger-by-finger extraction (E7)
   ``signoff sim signoff/tical.toml ac loop -D
   merged=build/extracted/tical_core.spice`` simulates signoff's own
   extraction with one device a finger. Against the merged netlist that
   the rows simulate it gives these Zin at 20 MHz (ohm):

   =========  ======  ================  ==========
   corner     merged  finger by finger  difference
   =========  ======  ================  ==========
   tt         90.69   90.65             +0.05%
   ss_cold    82.29   83.14             -1.0%
   ss_hot     112.70  113.63            -0.8%
   ff_cold    66.43   65.52             +1.4%
   fs_hot     112.64  114.64            -1.7%
   =========  ======  ================  ==========

   The phase margins agree within 0.4 degrees (differential) and
   0.9 degrees (common mode, fs_hot), and the output common-mode error
   within 1.2 mV. The two netlists agree at tt to 0.05% and differ only at
   the other corners, and the operating points differ too, which no
   capacitance can do. The cause is the kit's model. Its corner threshold
   shift is scaled by factors in 7/w and 56/(w l), where w is the
   instance's width, so a finger (w of 1.4 to 11.9 um) gets a larger shift
   than the same finger inside a merged device (w of 5.6 to 570 um). The
   merge keeps the schematic's convention of one instance a transistor,
   which mismatch needs, so the difference stays and is given here.

What the repairs cost
   Against the signed-off circuit, at the worst corner of each row: noise
   8.25 to 8.57 pA/rtHz (ss_hot, from the loads' higher gm at the same
   current), common-mode margin 57.4 to 53.8 degrees (ff_cold, from the
   wider loads' drain capacitance), power at tt 7.53 to 7.69 mW (the bias
   branches), and Zin at tt 86.5 to 90.7 ohm. The differential margin
   rose from 66.2 to 70.4 degrees, and Zin at the worst corner fell from
   120.7 to 112.7 ohm.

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
   were made narrower. 200/0.5 um was tried (margin 250 mV, but the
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

``zt_error_db`` is the largest error of the model's ``|Zt|`` against the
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
tt         4.38   4.56       433    56.3     563    718     69        0.007
ss_cold    5.05   5.20       445    56.7     555    721     103       0.009
ss_hot     3.93   4.03       347    55.5     488    602     46        0.012
ff_cold    5.05   5.34       565    57.2     670    890     116       0.004
fs_hot     4.01   4.08       354    53.3     642    591     55        0.012
=========  =====  =========  =====  =======  =====  ======  ========  ========

gm1 and make size's figure are in mS, GBW (gm1 / 2 pi cc) and the
non-dominant pair p2 in MHz, the dominant pole p1 in kHz, gm3 in mA/V^3 and
the Zt error in dB. The third pole sits at 2.0 to 3.3 GHz. The model's
noise at 1 MHz is within 0.2% of the transistors' (7.67 against 7.66
pA/rtHz at tt, Rg excluded in both), and its supply rejection at 1 MHz
equals theirs (89 to 93 dB without mismatch).

IM3 at 1 MHz, model against transistors, in dBc:

=========  =====  ===========
corner     model  transistors
=========  =====  ===========
tt         -64.9  -65.0
ss_cold    -66.1  -66.4
ss_hot     -63.3  -63.3
ff_cold    -67.8  -68.1
fs_hot     -61.9  -61.9
=========  =====  ===========

The stretch row ``im3`` is met at every corner, on the model and on the
transistors alike, after the repairs of E1 and E4 (see "IM3 at fs_hot").
fs_hot stays the worst corner because its fast PMOS drivers need the least
VSG, which leaves the stage-1 loads the least room under the blockers'
swing, and its DC gain is the lowest (53 dB). At ss_hot the model's
-63.3 dBc sits 0.01 dB from the recorded two-tone run of the transistors in
the tran bench with the aggressor running (-63.35 dBc, design-review case
C7).

Model-moving fault
~~~~~~~~~~~~~~~~~~

The patch ``tests/faults/halved_tail_mirror.patch`` draws the bias block's
reference diode ``xref`` as two tail units (W = 20 um, nf = 4). The 20 uA
reference then sets half the current in every vbn mirror, so the stage-1
tail falls to about half its 570 uA and gm1 falls with it. Two faults use
it. The first, ``halved_tail_mirror``, fails row ``input_impedance`` at
fs_hot with 202.2 ohm against 200 in the sign-off run's fault check
(198.9 ohm at ss_hot, 159.1 at tt, extracted core). The catch is thin,
2 ohm, because the repairs of E1 and E4 lowered the clean circuit's Zin at
fs_hot from 120.7 to 112.6 ohm, so a further change that lowers Zin by 1%
would lose it, and the fault check would then say so. The second,
``halved_tail_mirror_gm1``, runs ``make model-gm1``, which fits the model at
ss_hot and compares its gm1 with make size's. It gives a ratio of 0.977 on
the clean project and 0.580 under the patch (2.34 against 4.03 mS), against
a tolerance of 25%, which is the wide margin of the two.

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
   Zo at 20 MHz, gm1 from ``|A|`` there and cc, g1 from the DC gain).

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
Section 2. To see what that buys, ``make size-core`` runs the same search
with the fitted extrinsic capacitances and Rg set to zero, and ``make
technique`` draws its pair into a scratch core with the code of ``make
core``, extracts it and simulates it beside the chosen pair. It writes
``doc/technique_record.csv``. Zin is at 20 MHz in ohm, as ``make size``
predicts it for the drawn core and as the ac bench measures it on the
extraction. Noise is at 1 MHz and ss_hot in pA/rtHz, from .noise on the
extraction and with 4kTRg added.

=============  ===============  ====  ==============  ==============  ============
search         pair (L 0.5 um)  Rg    Zin ss_hot      Zin fs_hot      noise ss_hot
                                      pred / ext      pred / ext      / with Rg
=============  ===============  ====  ==============  ==============  ============
layout-aware   24 x 4.835 um    23.2  110.8 / 112.7   110.6 / 112.6   8.57 / 8.69
core model     32 x 3.625 um    18.3  111.1 / 113.0   110.8 / 112.9   8.57 / 8.67
=============  ===============  ====  ==============  ==============  ============

``make technique`` was run again after the gain step, with the averager in
the drawn core and the drawn feedback networks in every extracted run:

=============  ===============  ====  ==============  ==============  ============
search         pair (L 0.5 um)  Rg    Zin ss_hot      Zin fs_hot      noise ss_hot
                                      pred / ext      pred / ext      / with Rg
=============  ===============  ====  ==============  ==============  ============
layout-aware   24 x 4.835 um    23.2  113.4 / 111.6   112.9 / 111.4   8.54 / 8.66
core model     32 x 3.625 um    18.3  113.7 / 111.9   113.2 / 111.7   8.54 / 8.63
=============  ===============  ====  ==============  ==============  ============

The two drawn pairs still differ by 0.3 ohm, and the prediction now reads
1.6% over the extraction. Its layout loss, drawn minus schematic half
circuit, is 7.2 ohm at ss_hot against a measured 3.6 ohm, where the
measurement is the ac bench on the extraction minus the schematic. That
measurement now compares the schematic with both drawn blocks, and the
drawn feedback networks add about 0.4 pF from each input to the opposite
output, which the prediction leaves out; the two have not been separated as
causes.

Without the layout terms every finger count from 24 to 40 has the same
core-model input capacitance, and the search picks 32 fingers on a 0.1 fF
difference that comes only from rounding the width to the grid (116.00
against 116.04 um). The extrinsic terms make 24 fingers the clear choice
(302.8 against 306.2 fF at 32), but the two drawn cores differ by only
0.3 ohm, because the device's own extrinsic capacitance is small beside its
280 fF of intrinsic input capacitance. What the model really buys is the
met1 gate strap. With the gate bar strapped in li1 alone, Eq. (3) gives
587 ohm at 24 fingers and 765 ohm at 32, which the Rg term refuses against
the 5 nV/rtHz budget (6.2 and 6.8 nV/rtHz with the pair's own noise), and
a search without Rg cannot tell that strap from met1. Added in quadrature,
587 ohm would take the ss_hot noise from 8.57 to about 11.2 pA/rtHz. The
li1 figures are estimates from the model. No li1 device was drawn.

``make size`` now predicts Zin from the op-amp's differential half circuit
at 20 MHz. Every transistor of tical_ota, tical_pair and tical_cmfb takes
its small-signal values from an ngspice operating point of the schematic
at the corner, every resistor and capacitor its kit value at the corner,
and the drawn figure adds Rg, the fitted extrinsic capacitance and the
wiring of the extraction. The old loaded two-stage expression gave
88.5 ohm at ss_hot against 107.7 ohm extracted (18% under). The half
circuit gives 110.8 ohm against 112.7 ohm (1.7% under) and 110.6 against
112.6 ohm at fs_hot. On a clean tree, where ``make check`` sizes before
anything is drawn, it takes each net's wiring from a table copied from the
committed core's extraction and reads 107.0 and 106.8 ohm (5% under),
because that table leaves out the coupling between nets.

The predicted layout loss (drawn minus schematic half circuit) is 6.9 ohm
at ss_hot and 6.8 ohm at fs_hot, against a measured 7.0 and 6.9 ohm (ac
bench, extraction minus schematic). The pair's fitted extrinsic
capacitance and Rg account for only 0.03 ohm of it. The rest is wiring,
about 280 fF on each output and 220 fF on each stage-1 output.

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

``make crossings`` runs the ac, loop and startup benches at the eight
crossings of the specification's ranges that the locked corners leave out,
on the extracted core. It prints signoff's table and exits with its
status. Every row holds at every crossing except the power row, which the
specification limits at typical only. It reads 9.21 mW at fs, 1.98 V and
-40 C with res and cap low, which is kept as a record, not a miss.

================  ========  ====  =====  =====  =====  ======  =====  =========  ========  ====  =====
crossing          Zt dBohm  BW    Zin    PM dm  PM cm  settle  power  CM error   headroom  tail  other
================  ========  ====  =====  =====  =====  ======  =====  =========  ========  ====  =====
ff_hot_1v62_high  67.49     13.6  116.3  78.1   61.0   0.21    6.62   0.2 / 3.0  165       167   278
tt_1v62           66.14     18.1  92.3   74.5   57.0   0.20    6.80   2.1 / 0.5  157       138   355
ss_cold_1v62_low  64.57     25.1  67.0   71.2   53.0   0.20    7.03   4.4 / 1.7  154       106   271
sf_hot_1v62_low   65.03     23.5  95.1   70.7   52.5   0.25    6.45   0.9 / 1.9  140       173   228
ff_hot_1v98_low   65.07     23.4  94.1   69.7   49.6   0.21    8.33   0.2 / 3.0  205       170   254
sf_hot_1v98_low   65.04     23.4  91.7   71.4   51.0   0.23    8.15   0.9 / 1.9  177       176   451
fs_hot_1v62_high  67.42     13.7  115.7  77.5   58.7   0.23    7.00   1.1 / 2.1  195       111   250
fs_cold_1v98_low  64.64     24.9  65.9   69.3   50.3   0.21    9.21   3.5 / 1.0  207       101   379
================  ========  ====  =====  =====  =====  ======  =====  =========  ========  ====  =====

The name gives the process as the kit names it, the supply and the
temperature (cold is -40 C, hot 85 C), and the passives where they are
high or low. Bandwidth is in MHz, Zin in ohm at 20 MHz, the margins in
degrees, settling after the 100 ns ramp in us, power in mW, the output
common-mode error in mV at 1.62 and 1.98 V, and the three headroom columns
(input stack, tail, and loads, sinks, drivers and sources) in mV. The
least common-mode margin, 49.6 degrees at ff, 1.98 V, 85 C, is the
thinnest figure. The run took 6.4 minutes on two cores.

Link capacitance (C4)
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/tical.toml loop --corner ff_cold --at
link_extra=0,20f,40f`` adds capacitance to the cmo to cmc link beyond the
10 fF that ``cells/tical.spice`` and the loop bench carry. The common-mode
margin is 53.8, 52.8 and 51.8 degrees (extracted), about 0.5 degrees for
each 10 fF.

Two tones (C7)
~~~~~~~~~~~~~~

``signoff sim signoff/tical.toml tran --corner ss_hot --at tones=2`` drives
two 200 uA tones at 20 and 39 MHz with the aggressor running and gives an
IM3 product at 1 MHz of -63.35 dBc, against the output that a 200 uA tone
at 1 MHz gives (extracted). The same bench on the first circuit gave
-54.3 dBc (the review measured -53.9 dBc).

The model bench fits the model's cubic to a two-tone run of the
transistors with the aggressor held off, and the model then gives
-63.3 dBc at ss_hot (see "Model").

IM3 against blocker level
~~~~~~~~~~~~~~~~~~~~~~~~~

The table is from the run on the circuit with the gain step and the
common-mode averager, at code 0; the record before them gave -61.9 dBc at
fs_hot at 0 dB. ``make im3-record`` fits the model at every corner (the model bench, into
``build/records/model``) and runs the fitted model with both blockers from
-10 to +6 dB around 200 uA, in 2 dB steps. It writes
``doc/im3_record.csv``. The product is taken against the model's output
for a 200 uA tone at 1 MHz, as in row ``im3``, and the intercept refers the
product to the input through the 1 MHz transimpedance, from the -10 dB
point.

=========  =======  =======  =======  ======
corner     -10 dB   0 dB     +6 dB    IIP3
=========  =======  =======  =======  ======
tt         -95.5    -64.8    -44.4    8.7
ss_cold    -97.2    -66.5    -46.4    9.6
ss_hot     -93.5    -62.8    -42.3    7.7
ff_cold    -98.9    -68.3    -48.2    10.6
fs_hot     -91.6    -60.7    -39.4    6.9
=========  =======  =======  =======  ======

IM3 is in dBc and the input intercept in mA of blocker current. The slope
is 3.0 dB/dB at the low levels and steepens above 0 dB, to 3.5 to 3.7 dB/dB
between +4 and +6 dB (3.9 at fs_hot), so the intercept taken at 200 uA
would read lower. The model holds no term beyond the cubic, so the
steepening must come through the loop. It is taken to be the cubic's own
compression of stage 1 at 20 and 39 MHz, which raises Zin and so the swing
at the pair, but the record keeps no input swing to show it. The whole
record took about 1.5 minutes on five cores.

Input impedance without the mixer network (R7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/tical.toml ac --corner tt --at mixer=0,1`` gives
90.7 ohm at 20 MHz both with and without the mixer's 1 kohm and 5 pF
(extracted), so the sense sources leave the mixer's own admittance out.

Bench times
~~~~~~~~~~~

Wall time of one ``signoff sim signoff/tical.toml BENCH --corner tt -j 1``
with the extracted core, while the other benches ran beside it.

============  =======  ====================================
bench         time     note
============  =======  ====================================
ac            11 s     three runs, 1.62 and 1.98 V as well
noise         8 s
loop          9 s
psr           53 s     30 mismatch samples
tran          50 s
startup       69 s     100 ns ramp and 6 us
startup_slow  106 s    5 us ramp and 6 us
model         39 s     three transistor runs, two model runs
============  =======  ====================================

In ``signoff run signoff/tical.toml`` (6.4 minutes on 8 cores) the rows
took 280 s and the three circuit faults 100 s, and ``signoff run
signoff/tical_core.toml`` took about 30 s, with DRC, LVS, extraction, three
ac runs and the layout fault. ``.ci/run`` prints its own total time.
