TICAL design review
===================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, each working concrete failing cases through it.
A second reading of the plan added case S1. The first circuit was then
reviewed at its four sign-off corners and at the crossings, which gave cases
C1 to C9. The repairs changed the plan's currents and sizes and added sink
cascodes, so the amended plan was reviewed again by a reviewer who saw only
the specification and the plan, which gave cases D1 to D4; that reviewer
rebuilt the circuit with a bias block of its own. The signed-off circuit
was then run on its extracted core at the crossings that the locked corners
missed, which gave cases E1 to E7 and moved the lock's fifth corner from
ff_hot to fs_hot, and their repair found case E8. Their repairs changed sizes and the vbcn shift, not the
blocks, their ports or the plan's budgets, so they went through no new plan
review. The table keeps each case,
the fix that the design carries or the reason for none, and the test or run
that covers it. Where the covering part is not
built yet, the case stands in ``signoff/pending`` and the row says so.

The repaired circuit was reviewed once more, which gave cases F1 to F5; F3
and F4 concern the receiver and are covered by its rows. The gain-step plan was reviewed
by reading, which gave cases G1 to G3. The gain step as built, and the
resistive common-mode averager that its full-scale bench called for, changed
the architecture, so that amendment was reviewed by a reviewer who saw only
the specification, the plan and the amendment, and who checked device facts
in scratch ngspice decks of its own. That review gave cases H1 to H3.
The plan's receiver section was reviewed by reading before the receiver
was built, which gave cases M1 to M4, and the plan was amended for each.
The receiver as built took its switches past the plan's budget, so it was
reviewed by a reviewer who saw only the specification, the plan and an
amendment giving the receiver's sizes, benches and figures, and who
checked device facts in scratch ngspice decks of its own. That review gave
cases N1 to N6.

The receiver as built was reviewed once more by reading, which gave cases
R1 to R4, and the plan's sections on the enable, the crossings to close,
the drawn blocks and the macros were reviewed by reading before the enable
was built, which gave cases P1 to P5; the plan was amended for each. The
enable and the crossing repairs as built changed the op-amp's compensation,
the off state, the LO chain, the switch width and the gate bias's loops,
so that amendment was reviewed by a reviewer who saw only the
specification, the plan and the amendment, and who checked device facts
in scratch ngspice decks of its own. That review gave cases Q1 to Q7.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-up latch. With both outputs at 0 V the inputs sit at 0 V
       through Rf, the input pair is off, the PMOS loads hold the stage-1
       outputs high and the stage-2 PMOS stays off. A CMFB that can only
       trim the PMOS load current never leaves that state, and a settle
       time judged against the final value would pass a dead circuit.
     - high
     - The CMFB acts through NMOS sinks on the stage-1 outputs, which pull
       them down without the input pair. With both outputs low the DDA
       drives cmo to its top. Start-up is judged against vcm and 0 V
       differential from an all-zero start.
     - startup bench, row ``startup`` at every corner; own row
       ``cm_error`` (ac bench) at every corner
   * - R2
     - The common-mode loop closes inside tical_core, so a symmetric
       probe at the core's outputs sees only the weak path through Rf and
       the tail once the core is extracted.
     - high
     - tical_core has separate cmo and cmc ports, joined in tical. The
       loop bench breaks the common-mode loop in that link and the
       differential loop at the op-amp outputs.
     - loop bench, row ``cm_phase_margin``
   * - R3
     - Input impedance at ss_hot. With gm1 of 1.9 mS, Cc of 1.8 pF at cap
       high and stage 2 loaded by the feedback network, the loaded gain at
       20 MHz is about 7.1 and Zin lands at 194 to 203 ohm, with nothing
       left for the layout loss.
     - high
     - gm1 of at least 2.4 mS at ss_hot (3.0 mS at typical, gm/ID 16).
       ``make size`` predicts Zin from the loaded two-stage expression at
       cap high.
     - ac bench, row ``input_impedance`` at ss_hot; ``make size`` prints
       its prediction
   * - R4
     - A fault aimed at a model row cannot fail, because the model is
       refitted from the faulty netlists and IM3 gates nothing.
     - high
     - The model-moving fault (the reference diode of tical_bias drawn as
       two tail units, which halves the tail) is aimed at the binding row
       ``input_impedance``, and a test of its own checks that the model's
       fitted gm1 follows the netlist.
     - faults ``halved_tail_mirror`` (fails ``spec:input_impedance``, 210 ohm
       at ff_hot) and ``halved_tail_mirror_gm1`` (``make model-gm1``: the
       fitted gm1 at ss_hot falls from 3.92 to 2.27 mS against 4.03 mS
       from ``make size``)
   * - R5
     - A Miller nulling resistor short is invisible once tical_core is
       drawn and costs only about 8 degrees of margin.
     - high
     - Circuit faults are planted in parts that stay schematic: the
       feedback networks crossed in tical, and the tail mirror ratio in
       tical_bias.
     - faults ``crossed_feedback`` (fails ``function_typical``) and
       ``halved_tail_mirror`` (fails ``input_impedance``)
   * - R6
     - At ss_cold the stack does not close: a 0.35 V tail and 0.50 V pair
       drains leave the input device 0.15 V of VDS against a saturation
       voltage of 0.12 to 0.15 V at gm/ID 13.
     - medium
     - Input pair at gm/ID 16, stage-2 PMOS sized for a VSG of at most
       0.75 V at ss_cold, and the stack budgeted device by device (tail
       50 mV, input and cascode 100 mV above saturation).
     - ac bench figure ``headroom_mv``; own row ``headroom`` at ss_cold
   * - R7
     - Zin read as v(inp,inn) over the source current includes the
       mixer's own 1 kohm and 2.5 pF, which hides about 17% of the margin.
     - medium
     - The current is sensed in 0 V sources between the mixer network and
       the pins.
     - ac bench; the recorded run ``signoff sim signoff/tical.toml ac
       --corner tt --at mixer=0`` against the same run with the mixer
       (design notes)
   * - R8
     - CI time. Undamped, the rail rings at 3 GHz for about 12 ns after
       each aggressor edge, which makes the transient benches cost several
       minutes a corner.
     - medium
     - 100 pF of on-chip decoupling with 2 ohm in series damps the rail.
       The start-up run is the ramp plus 6 us.
     - timed ``signoff sim`` runs at tt in the design notes; CI prints its
       total time
   * - R9
     - tical_bias had no vcm port, so the vbcn replica could not sit at the
       real input common mode.
     - medium
     - tical_bias has a vcm port and the replica's gate sits on it.
     - ac bench ``headroom_mv`` (row ``headroom`` at ss_cold) and at
       ff_cold
   * - R10
     - The lowest transimpedance is at res low and -40 C (64.4 dBohm, 0.4
       dB of margin), a case that no corner covered.
     - low
     - The fast corner is ff_cold with res and cap low.
     - ac and tran benches at ff_cold (rows ``transimpedance`` and
       ``function``)
   * - S1
     - A diode-loaded CMFB puts cmo at vdd minus a VSG while the sinks it
       drives need a nearly fixed VGS. Sized at 1.80 V and run at 1.62 V,
       cmo falls by about 180 mV and the output common mode must move 60
       to 180 mV to restore it, against 10 mV allowed by the start-up row.
       Mirroring the vcm-side current into an NMOS diode matched to the
       sinks only doubles their current, which is half the PMOS load, so
       the all-zero state stays latched.
     - high
     - The vcm-side current is mirrored into an NMOS diode matched to the
       sinks, less a fixed current from the bias, so cmo is referred to
       ground and the sinks can exceed the full PMOS load current when
       both outputs are low.
     - row ``startup`` and own row ``cm_error`` at every corner, which
       include 1.62 V and 1.98 V
   * - C1
     - At ff, 1.62 V and 85 C the stage-2 drivers needed only 0.27 V of VSG
       for 1 mA, so the stage-1 outputs sat at 1.35 V and the PMOS loads
       were in triode. The output common mode was 13.6 mV off at 1.62 V and
       start-up never settled.
     - high
     - The drivers are narrower (300 um at 1.5 mA in place of 400 um at
       1 mA), which lifts their VSG at ff_hot above the loads' saturation
       voltage, and the lock gained the corner ff_hot.
     - every locked row at ff_hot; own row ``other_headroom`` (loads,
       sinks, drivers and sources, at least 50 mV) at every corner
   * - C2
     - Input impedance at 20 MHz was 178.7 ohm at ff_hot, 21 ohm under the
       limit before any layout loss.
     - high
     - Stage 1 runs at 570 uA (was 380 uA) with the input pair widened to
       match, and stage 2 at 1.5 mA. The design target was 150 ohm on the
       schematic at every corner.
     - row ``input_impedance`` at every corner on the extracted core; row
       ``core_input_impedance`` of the drawn core's configuration
   * - C3
     - The transimpedance spread (64.35 to 67.14 dBohm) sat 0.25 dB under
       the centre of its window.
     - medium
     - Rf is 3 % longer, which centres the spread.
     - rows ``transimpedance`` and ``function`` at ff_cold and ss_hot; the
       crossing run at ss, -40 C with res and cap low (design notes)
   * - C4
     - The CMFB loop had 47.8 to 52 degrees, losing 2.2 degrees for each
       10 fF on the cmo to cmc link, which no simulated netlist carried.
     - high
     - The cmo diode runs at four times its first current, the nulling
       resistors are longer, and the link carries 10 fF of wire in
       ``cells/tical.spice`` and in the loop bench alike. The cmo and cmc
       pins sit side by side in the drawn core.
     - row ``cm_phase_margin`` at every corner on the extracted core; the
       recorded loop run at ff_cold with 20 and 40 fF more on the link
       (design notes)
   * - C5
     - A 5 us supply ramp hid start-up, which ended before the ramp did.
     - medium
     - The locked row is judged after a 100 ns ramp, from its end. The
       5 us ramp stays as an own bench.
     - row ``startup`` (100 ns ramp) and own row ``startup_slow`` (5 us),
       every corner
   * - C6
     - The input pair's gate resistance (413 ohm, mostly the li1 strap) is
       in no simulated netlist and would have raised the input noise from
       9.9 to 11.5 pA/rtHz at ss_hot.
     - medium
     - The drawing code shared by ``make fit`` and ``make core`` straps the
       gate bar in met1. ``make size`` holds 4kTRg inside the noise budget
       and prints its estimate, and the noise figures say that Rg is left
       out.
     - ``make size`` output; the noise row's figures in the README with the
       Rg estimate beside them
   * - C7
     - IM3 on transistors was -53.9 dBc at ss_hot, 6 dB short of the
       stretch limit.
     - medium
     - More loop gain at 20 and 39 MHz, as for C2. The model bench fits
       the model's third-order coefficient to a two-tone run of the
       transistors at each corner.
     - the recorded two-tone transistor run at ss_hot beside the model's
       ``im3`` row (design notes, "Model"); ``make im3-record``
   * - C8
     - The capacitance fit was made at L = 0.25 um while the pair uses
       0.5 um, and nothing compared it with a drawn pair.
     - medium
     - ``make fit`` fits at the pair's length. ``make size`` compares the
       fitted capacitances with Magic's extraction of the drawn pair device
       and of its core unit, sizes the fit never saw.
     - ``make size`` output; the technique's table in the README and the
       design notes
   * - C9
     - Mismatch was run only for supply rejection, while an estimate gave
       about 10 mV sigma of output common-mode error.
     - medium
     - Own rows over the 30-sample run at typical, with limits from a hand
       estimate written beside them.
     - own rows ``cm_error_mismatch`` and ``offset_mismatch``
   * - D1
     - The cmo diode (nfet_01v8_lvt 5.6/0.35, four fingers) and the DDA
       pairs (5.4/0.5, two fingers) stop ngspice at the model check with a
       negative Pclm, at tt and ss.
     - high as reported
     - None needed. The kit's start-up file sets ``ngbehavior=hsa``, which
       bins a device by its finger width, and every ngspice run of the
       project and of signoff uses it. The reviewer's runs lacked it, so
       ngspice binned by the total width into bins with a negative Pclm.
     - test ``tests/test_model_bins.py``: every transistor size of the cells
       at tt, ss and ff with the model checks on (it fails without
       ``ngbehavior=hsa``, which was tried once)
   * - D2
     - In the reviewer's rebuild the output common mode sits 11.9 to
       12.8 mV under vcm at ss_cold, ss_hot and the ss crossing, outside
       the start-up row's 10 mV window.
     - medium as reported
     - The project's circuit gives 6.4 mV at ss_cold in the sign-off run
       and 6.8 mV at the ss crossing (extracted), after the sink cascodes
       and the centred fixed current. Start-up stays judged against vcm,
       as case R1 requires.
     - row ``startup`` and own row ``cm_error`` at every corner; the
       crossing record in the design notes
   * - D3
     - The transient benches cost about 5.8 CPU-minutes a corner, about
       44 minutes run one after another, against 30 minutes aimed at.
     - medium as reported
     - None needed. The whole sign-off run took 21 CPU-minutes (4.1
       minutes on 8 cores), about 11 minutes on 2 cores, because signoff
       runs corners side by side and the extraction is simulated with
       merged fingers.
     - bench times in the design notes; ``.ci/run`` prints its total time
   * - D4
     - The common-mode loop gain at the cmo to cmc break is negative at DC
       (-52 to -160), so a loop bench that assumes a positive DC gain would
       misread the margin.
     - low
     - None in the circuit (a tail cascode does not fit at ss_cold). The
       loop bench's phase margin is measured from -180 degrees at the
       unity crossing, as the design notes explain.
     - test of the phase margin of a loop with a right-half-plane pole in
       ``tests/test_measure.py``; row ``cm_phase_margin``
   * - E1
     - fs, 85 C: the stage-1 loads kept 15 mV of VSD above VDSAT at
       1.98 V and 39 mV at 1.62 V, because their VSD is the drivers'
       VSG (0.32 V hot) and their VDSAT was 0.30 V.
     - high
     - Loads three times wider at the same current (VDSAT 0.19 V hot)
       and drivers at 180 um for more VSG (0.42 V at fs_hot). The own row
       ``other_headroom`` is raised from 50 to 100 mV. The lock's fifth
       corner is fs_hot.
     - every locked row at fs_hot; own row ``other_headroom`` at every
       corner (227 mV at fs_hot); ``make crossings`` (228 mV or more)
   * - E2
     - ff, sf and fs at 1.98 V and 85 C: the output common mode settled
       12.0 to 13.2 mV above vcm, so row ``startup`` never settled. The
       error grew with supply at every corner.
     - high
     - The supply term was DIBL in the CMFB output mirror's self-cascode,
       whose top VSD follows vdd (ratio 8.03 to 8.37 over 1.62 to 1.98 V).
       Its top devices are now L = 1.5 um over short, wide bottoms. The
       fixed current was not trimmed.
     - row ``startup`` at fs_hot; own row ``cm_error_supply`` at 1.62 and
       1.98 V at every corner (at most 4.4 mV); ``make crossings``
   * - E3
     - sf, 1.62 V, 85 C with res and cap low: the input devices and
       cascodes kept 95.3 mV above VDSAT, because the vbcn shift was a
       res_high_po drop.
     - medium
     - The shift comes from a wide input replica at 1/21 of the pair's
       density and a cascode replica at four times the cascodes'
       density, which track the input devices' VDSAT and hold no sheet
       resistance.
     - ``make crossings`` (row ``headroom``, 140 mV at that crossing); row
       ``headroom`` at every corner
   * - E4
     - IM3 missed the stretch limit at ff_hot (-57.6 dBc on the model) and
       at fs, 85 C (-57.1 dBc on the transistors at fs_hot).
     - medium
     - E1's loads, then narrower drivers that keep the loads out of their
       knee under the blockers' swing. Five attempts are in the design
       notes.
     - model bench at every corner, model and transistors side by side
       (row ``im3``, -61.9 dBc at fs_hot)
   * - E5
     - fs, 1.98 V, -40 C took 9.09 mW, which the specification does not
       limit away from typical.
     - low
     - None needed. The datasheet gives the highest power over the
       crossings beside the typical figure (9.21 mW after the repairs).
     - ``make crossings``; the datasheet's power section
   * - E6
     - ``make size`` predicted the same Zin with and without the layout
       terms, 18% under the extraction, and no run compared the chosen
       pair with one sized without the layout terms.
     - medium
     - ``make size-core`` sizes without the layout terms and ``make
       technique`` draws, extracts and simulates both pairs. ``make size``
       predicts from the op-amp's half circuit at the schematic operating
       point with the drawn core's wiring.
     - ``make technique`` and ``doc/technique_record.csv`` (prediction 1.7%
       under the extraction); the technique tables in the design notes,
       the README and the datasheet
   * - E7
     - The merged extraction that the rows simulate read Zin 3.0 ohm lower
       than signoff's finger-by-finger one at fs_hot.
     - low
     - None in the merge. The kit scales its corner threshold shift by the
       instance width, so a lone finger shifts more than the same finger
       in a merged device. The two agree to 0.05% at tt and within 1.7%
       at the other corners, which the design notes give corner by corner.
     - the recorded ``signoff sim signoff/tical.toml ac loop -D
       merged=build/extracted/tical_core.spice`` run in the design notes
   * - E8
     - The kit's models give slow NMOS and fast PMOS at fs (and the reverse
       at sf), while the kit's library file, the lock and the plan call fs
       fast NMOS and slow PMOS.
     - low
     - None in the circuit, whose rows hold at both. The words are in
       locked files, so the item stands in ``signoff/pending``.
     - scratch ngspice run of a diode-connected device at each process
       (design notes, "Process names of the kit")
   * - F1
     - The lock, the plan and E1 called the kit's process fs fast NMOS and
       slow PMOS, while its models give the reverse.
     - low
     - The lock's comment now gives the kit's process name with what its
       models do. The figures are unchanged.
     - the lock copied again (``signoff lock``); the pending row removed
   * - F2
     - The fault ``halved_tail_mirror`` failed ``input_impedance`` only at
       fs_hot and by 1% (202.2 against 200 ohm), so a change that lowers
       Zin could let it pass.
     - low
     - The design is kept as it is. With the gain step and the averager in,
       the fault still fails the row, at 203.5 ohm at fs_hot and 200.5 ohm
       at ss_hot (extracted core and feedback networks). Its gm1 twin fails
       with a wide margin.
     - faults ``halved_tail_mirror`` and ``halved_tail_mirror_gm1`` in every
       sign-off run
   * - F3
     - The common-mode margin is the thinnest figure, and the mixer replaces
       the 1 kohm and 5 pF source at the TIA inputs, which changes the
       common-mode loop's load.
     - medium
     - The loop bench of the I channel runs with the mixer attached, phase
       0's switches held on at the gate pulse's top level and the others
       off at its bottom level. Both margins hold at every corner (53.4 deg
       common mode and 60.7 deg differential at ff_cold, the worst corner).
       The held switch leaves the channel almost no source resistance at
       baseband, which costs about 5 deg of differential margin against the
       switching mixer's 0.8 kohm, so the bench is the pessimistic one.
     - rows ``rx_pm`` and ``rx_cm_pm`` at every corner (``rx_loop``)
   * - F4
     - With the gates driven from 0 to vdd, a double-balanced mixer of
       nfet_01v8_lvt switches at the TIAs' 0.9 V input common mode passes
       24 dB less at ss_cold than at tt.
     - high
     - The gates are AC-coupled through Cc and their average is held at
       vlo, 1.222 vcm, through Rb. The conversion at LO + 10 MHz is 56.2 to
       57.5 dBohm over the five corners, within 1.3 dB (sign-off run).
     - row ``rx_conversion`` at every corner (``rx``)
   * - F5
     - ``make`` at tt printed "row cm_error, not measured", because 0.63 mV
       against a 50 mV limit looked to signoff like a figure in the wrong
       unit.
     - low
     - The ac bench declares ``cm_error_mv`` as printed in its unit
       (``as_printed``).
     - ``make`` at tt prints the row as met
   * - G1
     - An nfet_01v8_lvt switch at 0.9 V with its gate at vdd is near
       threshold at 1.62 V, so its on-resistance rises 10 to 12 times at
       ss_cold and the steps and full scale fail.
     - high
     - The switches are pfet_01v8_lvt devices with their gates pulled to
       vss, so VSG is 0.9 V at any supply. A scratch run of one 10/0.15 um
       nfet_01v8_lvt and one 10/0.35 um pfet_01v8_lvt at 0.9 V gave 0.11 to
       15 kohm and 1.1 to 2.5 kohm over the five corners. Each slice's
       switch was sized at ss_cold, then widened by half for H1.
     - rows ``gain_step`` and ``fullscale_hd3`` at every corner;
       ``make crossings`` at tt, 1.62 V and at the three cases H1 added
   * - G2
     - The plan's 150 fF budget of switch capacitance could not hold beside
       a low-resistance switch, and its reason was wrong.
     - medium
     - The budget is set by what the capacitance moves. By hand from the
       device sizes, the legs' switches put about 1 pF of junction and
       overlap on each input at code 0 and about 7 pF of channel at code 3.
       Zin at code 0 moved from 112.7 to 111.6 ohm at ss_hot and from 90.7
       to 89.9 ohm at tt (extracted, before and after the gain step). At
       code 3 the capacitance put a pole in the feedback factor that took
       the differential margin to 55.1 deg at ff_cold with the first switch
       width doubled (schematic), so each slice carries 1 pF across its
       resistor. The sign-off run gives 56.5 deg there (extracted).
     - rows ``input_impedance`` and ``phase_margin_codes``
   * - G3
     - The crossing list dropped ff at 1.62 V and 85 C, the old fifth
       corner, which stresses what the gain step changes.
     - low
     - It is back in the list, with tt at 1.62 V for the step and full-scale
       rows.
     - ``make crossings`` with ac, loop, startup, step and fullscale
   * - H1
     - With the bulk at vdd, the switches' on-resistance rises with supply
       and on the slowest PMOS. At sf, -40 C, 1.98 V with res high a slice's
       switch reached 229 to 243 ohm, and Rf's held-on switch took code 0
       to about 68.2 dBohm, over 68. No locked corner or crossing reached
       the case.
     - high
     - Rf carries no switch, as the plan allows where the code-0 window
       cannot afford one, and the steps absorb the legs' spread. Each
       slice's switch is 357 um instead of 238 um, which keeps the step
       error at 0.40 dB in that case (schematic). The case and two more the
       review named (sf at -40 C and 1.62 V, fs at -40 C and 1.62 V with
       low passives) are crossings.
     - ``make crossings`` at ``sf_cold_1v98_high``, ``sf_cold_1v62_high``
       and ``fs_cold_1v62_low``; row ``gain_step`` at every corner
   * - H2
     - The amendment's figures did not add up: the unit resistor's value
       against the switch's, and the on-resistance quoted for a 238 um unit.
     - low
     - Rf is 1026 ohm alone, as in the signed-off circuit, and each leg's
       unit is 986 ohm, shortened by the 40 ohm that its switch has at tt.
       The comments in ``cells/tical_feedback.spice`` give the on-resistance
       of the switch as drawn.
     - row ``transimpedance`` (66.14 dBohm at tt) and the step bench's
       ``zt_N_db``
   * - H3
     - Code 3 takes 11.8 mW at tt, over the specification's 9 mW, because
       its stage-2 sinks are class A.
     - medium
     - None. The specification's power row is judged with both att pins
       low, as every locked row is, and the plan limits power at code 0.
       The step bench prints power at every code, and the README and the
       datasheet give it. A class AB stage 2 would hold code 3 within 9 mW
       and is the way to go if the radio needs it.
     - step bench ``power_N_mw`` at every corner (printed)
   * - M1
     - A standard-cell inverter as the bench's divider has rise and fall
       delays that differ by more than the on-time window, so no corner-free
       pre-skew holds the gates' on-time and overlap.
     - high
     - The bench drives each lo pin as the divider must: a 25% pulse within
       1% of duty, 50 ps edges from 20 to 80%, through 100 ohm. The bench
       prints the pins' duty beside the gates' on-time. ``tical_lo``'s first
       inverter has its threshold near mid-supply, so it keeps the duty that
       it is given.
     - rows ``rx_on_time`` (22.5 to 25.4%) and ``rx_overlap`` (at most
       6.6 ps) at every corner
   * - M2
     - A chain tapering by 3 leaves the 104 ps pulse short of its top at
       ss_cold, and a chain fast enough for switches whose gates average vcm
       costs more than the LO budget.
     - high
     - The gates average vlo, about vcm + 0.2 V. The chain is sized at
       ss_cold for equal edges, with its final inverter at a fan-out near
       1. The conversion at ss_hot then still missed (54.6 dBohm) with a
       triangular pulse, so the first inverter is 1.5 times larger and the
       switches are 24 um, over the plan's 16 to 20 um (design notes,
       "Conversion at ss_hot"). The four chains take 4.2 mW at tt.
     - rows ``rx_lo_power``, ``rx_on_time``, ``rx_overlap`` and
       ``rx_conversion`` at every corner
   * - M3
     - A 2.4 GHz receiver transient steps every few picoseconds, so long
       windows at five corners and a fault rerun would take CI past its
       time.
     - high
     - A 0.1 us run at tt was timed first (1 min 58 s). CI runs one 170 ns
       transient a corner, about 3 to 5 minutes each, with the aggressor
       held still, because the planted LO fault reruns it at every
       corner. The 1 MHz IM3, the image
       rejection over mismatch and the full-scale sweep are the recorded
       target ``make rx-record``, at transistor level.
     - CI time on a clean clone; ``make rx-record``
   * - M4
     - At code 3 the full-scale output needs about twice the current that
       the switches carry before they saturate, so the receiver clips above
       code 1.
     - medium
     - Full scale with HD3 at most -40 dBc is held at codes 0 and 1. At
       every code the record gives the largest RF current with HD3 at
       -40 dBc, at ss_hot and ss_cold.
     - the full-scale record of ``make rx-record``
   * - N1
     - The plan's own extremes miss its conversion window: the
       transimpedance's low end (-1.3 dB) with the largest switch loss
       (2.6 dB) gives 55.2 dBohm at low frequency, and the row takes the
       conversion at 10 MHz, where the TIA has lost up to 2 dB more. Slow
       switches with low passives, which no locked corner combines, fall
       under 55.5 dBohm.
     - high
     - None in the circuit yet. The crossings at ss, 85 C, 1.62 V and at
       ss, -40 C, 1.62 V with low passives give 54.73 and 55.496 dBohm
       (``make crossings``); both stand in ``signoff/pending``. The row
       keeps the plan's 10 MHz tone. Less switch loss at ss (wider
       switches or more gate drive) must be weighed against the LO power
       and the overlap at cold 1.98 V (N5).
     - ``make crossings`` at ``ss_hot_1v62_low`` and ``ss_cold_1v62_low``
   * - N2
     - The held-switch noise estimate refers the output noise through a
       current gain near 1, where the switching mixer converts with
       sqrt(2)/pi, so it reads about 6.9 dB low before any folding; the
       held source is also 2 kohm where the switching mixer presents about
       0.8 kohm.
     - medium
     - The noise row refers the held bench's output noise through
       sqrt(2)/pi, and the held figure is printed beside it. The source
       impedance's share is not corrected, so the figure remains an
       estimate, and it says so.
     - row ``rx_noise_estimate`` (stretch, printed)
   * - N3
     - vdd_lo and vdd are separate pins. With the LO running while the
       TIAs start from 0 V, the switches' channels sit near 0 V while vlo
       is already up, so the gate-to-channel voltage reaches 2.1 to 2.8 V
       and every switch is on.
     - medium
     - The receiver gained en; tical_lobias sets vlo from vcm with a guard
       that holds it at or below 1.294 times the mixer nodes' sensed
       average (P1). In this design the TIAs' common mode leads vlo at
       power-up, and the power-up bench reads 1.98 V or less at the five
       corners.
     - row ``rx_startup_oxide``
   * - N4
     - tical_lobias is a feedback amplifier with no row on its stability,
       and vlo was printed nowhere.
     - medium
     - The rx bench prints vlo against vcm at every corner. The loop was
       run in a scratch AC deck on a copy of the cell broken at its
       divider (55 to 61 deg at 7 to 12 MHz over the five corners); no
       bench row judges it, because the cell's ports do not reach the
       loop, and that stands in ``signoff/pending``.
     - ``rx`` bench ``vlo_above_vcm_mv`` (printed); ``signoff/pending``,
       ``rx_bias_loop``
   * - N5
     - At -40 C and 1.98 V with a slow PMOS, the chain widens the pulses and
       neighbouring gates overlap by about 10 ps.
     - low
     - None in the circuit yet. The crossings give 10.24 ps at ss and
       11.83 ps at sf, -40 C, 1.98 V with low passives, and 13.05 ps at the
       existing crossing sf, -40 C, 1.98 V with high passives, against
       10 ps; they stand in ``signoff/pending``. The locked corners give at
       most 6.6 ps.
     - ``make crossings`` at ``ss_cold_1v98_low``, ``sf_cold_1v98_low``
       and ``sf_cold_1v98_high``
   * - N6
     - The full-scale record takes HD3 of a 3 MHz tone at 9 MHz, where the
       TIA's own gain is about 1.5 dB lower at ss_hot, so HD3 reads low by
       about that much. With two levels a code, a -40 dBc current found
       outside them is extrapolated.
     - low
     - The record marks every extrapolated current. Its HD3 is not
       corrected for the TIA's response, and the record says so.
     - the full-scale record of ``make rx-record``
   * - R1
     - The plan budgeted the switches at 16 to 20 um, where the conversion
       at ss_hot needed 24 um.
     - low
     - The plan gives the built width and why; the pending row on it was
       removed. The switches are now 32 um (case N1 below), which the
       plan's budget row does not give yet.
     - ``signoff/pending``, ``plan_switch_width``
   * - R2
     - The plan's noise row did not say that the held-switch estimate is
       referred through the mixer's sqrt(2)/pi.
     - low
     - The plan says so; the pending row was removed.
     - row ``rx_noise_estimate``
   * - R3
     - The tool notes did not say that a run folder's run.sp, rerun by hand,
       needs ``set ngbehavior=hsa``.
     - low
     - The tool notes say so; the pending row was removed.
     - design notes, "Rerunning a run folder by hand"
   * - R4
     - N1, N3, N4 and N5, the code-2 and code-3 margin and the gain step at
       their crossings were open.
     - high
     - The start-up, off and bias-loop benches and their rows; the crossing
       repairs below.
     - rows ``rx_startup_oxide``, ``rx_startup_ready``, ``rx_bias_pm``,
       ``rx_off_current``; ``make crossings``
   * - P1
     - Neither a ready signal alone nor a sensed common mode without LO
       gating meets both the oxide and the off current.
     - high
     - en stops each driver's first stage (a NAND of lo and en), and
       tical_lobias holds vlo at or below 1.294 times the sensed average of
       the mixer nodes. At power-up the TIAs' common mode leads vlo in this
       design, so the sensed average never limits vlo there and the power-up
       bench does not catch the planted fault on it; the guard's own bench
       does (design notes, "Start-up protection that power-up does not
       exercise").
     - rows ``rx_startup_oxide``, ``rx_off_current``, ``rx_guard_ratio``
       (fault ``lobias_vcm``); the sequence record of ``make rx-record``
   * - P2
     - A CI bench of the whole sequence with the LO running would take 35 to
       60 minutes a corner.
     - high
     - CI runs a 400 ns power-up, a 20 ns off run and the wake-up on tical
       alone; the whole sequence is a recorded make target.
     - CI time on a clean clone (README)
   * - P3
     - A DC row on a drawn block equals its schematic's; wire resistance is
       extracted by no run.
     - high
     - None yet: the remaining blocks are not drawn.
     - ``signoff/pending``, ``drawn_blocks``
   * - P4
     - Listing the drawn tical as the cell would join the links where the
       loop benches break their loops.
     - high
     - None yet: the macros are not assembled.
     - ``signoff/pending``, ``tical_macro`` and ``tical_rx_macro``
   * - P5
     - A slower gate fall lengthens the overlap at cold 1.98 V.
     - medium
     - The second stage's NMOS went from 6 to 12.5 um, so the gate falls
       in 19 ps and rises in 30 ps at sf, -40 C, 1.98 V; the overlap there
       is 8.77 ps.
     - ``make crossings``
   * - Q1
     - While off, the outputs, the inputs and the four mixer nodes sit at
       vdd, and the gates at vss. When en rises with the LO running, the
       gates' average relaxes towards a vlo that starts from 0 V, so their
       low level falls below 0 V while the channel is still near vdd: a
       scratch deck of one phase gave 2.0 to 2.4 V of gate to drain at
       fs_hot, ff_cold, tt and ss_cold. At 1.98 V the off state alone puts
       exactly 1.98 V across the oxide.
     - high
     - Holding the outputs at vss while off (the reviewer's fix) took the
       off current to 2.15 uA at tt and 145.5 uA at fs_hot through the
       stage-2 drivers' leakage, and was dropped. Instead tical_lobias holds
       vlo at vcm while off, so the gates sit vdd - vcm below the mixer
       nodes and restart from vcm; its error amplifiers' tails went from 10
       to 20 uA and its pass device to pfet_01v8_lvt, so that vlo dips no
       lower than 0.75 V while the pass gate slews on when en rises. The en
       cycle from the off state gave 1.27 V at tt and 1.51 V at fs_hot over
       en's rise (scratch runs of the sequence bench, design notes, "Gates
       at vss while off").
     - the en cycle of the sequence record (``make rx-record``)
   * - Q2
     - The receiver benches alone take about 100 minutes of CPU at the five
       corners, against CI's 30 minutes.
     - medium
     - ``make check`` runs the three configurations side by side and passes
       ``-j 25`` to signoff, so each bench's corners run at once. The last
       run on a clean clone took 55 minutes and failed: the rx run at
       ff_cold had not finished within its 20-minute time-out, and
       rx_startup started 11 minutes in. The rx bench may now take 45
       minutes; that has not been run yet. Not met: 30 minutes.
     - CI time on a clean clone (README)
   * - Q3
     - The LO power at tt is 5.92 mW against 6 mW; a drawn Cc's bottom plate
       adds about 5 fF a driver, about 0.17 mW for the four (estimate).
     - medium
     - None yet; the drawn tical_lo's own row and the rx bench on the drawn
       blocks will show it.
     - ``signoff/pending``, ``drawn_blocks``
   * - Q4
     - The off run's first LO pulses charge the NAND's stack node, which
       reads 3.5 uA a driver over the first 20 ns.
     - medium
     - The off bench steps at 1 ps and averages the last 24 LO periods of
       20 ns (-0.035 uA at tt).
     - row ``rx_off_current``
   * - Q5
     - The guard loop of tical_lobias sets vlo whenever the sensed average is
       more than 6% under vcm, and no bench shows its margin. A scratch
       deck of the cell with the sense held at 0.7 V gave 59.6 to 64.1 deg.
     - medium
     - A bench of its own, rx_guard: the gate bias, the four drivers and the
       mixer with the mixer nodes held at 0.7 V, broken at vlo_s. The same
       bench's operating point gives vlo over the nodes' average, which
       catches the planted fault that gives the guard vcm in place of the
       sensed average.
     - rows ``rx_guard_pm`` and ``rx_guard_ratio``; fault ``lobias_vcm``
   * - Q6
     - The code-2 Miller switch, a PMOS with its bulk at vdd, reaches 8 to
       94 kohm at -40 C and 1.98 V when a full-scale swing takes the output
       to 0.8 or 0.7 V.
     - medium
     - The switch is a transmission gate with a 20/0.15 um nfet_01v8_lvt on
       en2.
     - ``make crossings`` (loop at codes 2 and 3); row ``fullscale_hd3``
   * - Q7
     - The oxide through en's changes is reported at three corners only, by
       a record.
     - low
     - The record runs at tt, ss_cold and fs_hot, the corners of the least
       gate drive, the slowest wake-up and the highest oxide; ff_cold and
       ss_hot are not run.
     - ``make rx-record``
   * - T1
     - fs_hot: a 50 ohm full-swing LO drive from vss_lo with a floating
       transconductor puts switch oxide above 1.98 V at the LO's start.
     - medium
     - None; README and datasheet name the drive, transconductor and
       grounds assumed.
     - row ``rx_oxide``
