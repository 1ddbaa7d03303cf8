"""Figures of the rx bench from its run folder."""

import measure

LO_FREQUENCY = 2.4e9
LO_PERIOD = 1 / LO_FREQUENCY
TONES = {"": 10e6, "_20": 20e6}
# the gates' averages settle through Rb Cc (near 10 ns) in the first 70 ns; the window holds 240 LO
# periods and whole periods of both tones
START, STOP = 70e-9, 170e-9
PHASES = 4

# levels on the gates above vcm: on near the switch's threshold, overlap a little below it
ON_ABOVE_VCM = 0.6
OVERLAP_ABOVE_VCM = 0.5

# centres of the rows' windows, against which the worst of several values is chosen
CONVERSION_CENTRE_DB = 58.5
ON_TIME_CENTRE_PCT = 23.5

# an output tone under 1 mV is taken as missing, against about 70 mV expected
LEAST_TONE = 1e-3


def furthest(values, centre):
    return max(values, key=lambda value: abs(value - centre))


def switch_terminals(folder):
    """(switch, gate vector, channel vectors) for each switch of tical_mixer, from the run's netlists.

    The nets are followed through tical_rx's instance of the mixer, so that a swapped LO line shows up.
    """
    cells, top = measure.read_netlists([folder / "run.sp", folder / "cells.spice"])
    receiver = measure.instance_path(cells, top, "tical_rx")
    top_nodes = next(nodes for name, nodes, cell, _ in top if name == receiver)
    receiver_ports, receiver_instances = cells["tical_rx"]
    mixers = [(name, nodes) for name, nodes, cell, _ in receiver_instances if cell == "tical_mixer"]
    if len(mixers) != 1:
        raise measure.MeasureError(f"{len(mixers)} instances of tical_mixer in tical_rx, where one is wanted")
    mixer_ports = cells["tical_mixer"][0]
    inside = dict(zip(mixer_ports, mixers[0][1]))
    outside = dict(zip(receiver_ports, top_nodes))

    def vector(net):
        net = inside[net]
        return f"v({outside[net]})" if net in outside else f"v({receiver}.{net})"

    switches = [device for device in measure.kit_devices(cells, "tical_mixer") if device.model.startswith("nfet_")]
    if not switches:
        raise measure.MeasureError("no switches in tical_mixer")
    return [(device.path[-1], vector(device.nets[1]), [vector(device.nets[0]), vector(device.nets[2])])
            for device in switches]


def compute(folder):
    vdd, vcm, rf_amplitude = measure.read_values(folder / "levels.txt", ["vdd_level", "vcm_level", "rf_amplitude"])
    switches = switch_terminals(folder)
    pins = [f"v(lo{phase})" for phase in range(PHASES)]
    gates = [f"v(xrx.g{phase})" for phase in range(PHASES)]
    outputs = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
    nodes = sorted({node for _, gate, channel in switches for node in [gate] + channel})
    names = ["time"] + pins + outputs + ["v(vcm_bench)", "v(xrx.vlo)", "lo_supply_power", "lo_pin_power"]
    names += [node for node in nodes if node not in names]
    columns = dict(zip(names, measure.read_table(folder / "rx.dat", names)))
    time = columns["time"]
    figures = {}

    # conversion and I and Q balance at both tones
    channel_i = columns["v(outip)"] - columns["v(outin)"]
    channel_q = columns["v(outqp)"] - columns["v(outqn)"]
    for suffix, frequency in TONES.items():
        tone_i = measure.tone(time, channel_i, frequency, START, STOP, LEAST_TONE)
        tone_q = measure.tone(time, channel_q, frequency, START, STOP, LEAST_TONE)
        figures[f"conversion_i{suffix}_db"] = measure.db(abs(tone_i) / rf_amplitude)
        figures[f"conversion_q{suffix}_db"] = measure.db(abs(tone_q) / rf_amplitude)
        figures[f"iq_phase{suffix}_deg"] = measure.signed_phase_deg(tone_i, tone_q)
        figures[f"iq_gain{suffix}_db"] = measure.db(abs(tone_q) / abs(tone_i))
    figures["conversion_db"] = furthest([figures["conversion_i_db"], figures["conversion_q_db"]], CONVERSION_CENTRE_DB)

    # gate on-time beside the pins' duty
    on_times = []
    for phase in range(PHASES):
        on_time = 100 * measure.share_above(time, columns[gates[phase]], vcm + ON_ABOVE_VCM, LO_PERIOD, START, STOP)
        duty = 100 * measure.share_above(time, columns[pins[phase]], vdd / 2, LO_PERIOD, START, STOP)
        figures[f"on_time{phase}_pct"] = on_time
        figures[f"lo_duty{phase}_pct"] = duty
        on_times.append(on_time)
    figures["on_time_pct"] = furthest(on_times, ON_TIME_CENTRE_PCT)

    # overlap of neighbouring phases
    overlaps = []
    for phase in range(PHASES):
        following = (phase + 1) % PHASES
        overlap = 1e12 * measure.longest_overlap(time, columns[gates[phase]], columns[gates[following]],
                                                 vcm + OVERLAP_ABOVE_VCM, LO_PERIOD, START, STOP)
        figures[f"overlap{phase}{following}_ps"] = overlap
        overlaps.append(overlap)
    figures["overlap_ps"] = max(overlaps)

    # oxide of every switch, gate to source and gate to drain, over the whole run and in the window
    # The first LO periods give the peak, because the gates start at vlo with Cc charged for a low drive.
    for suffix, begin in [("", time[0]), ("_settled", START)]:
        stress = {}
        for switch, gate, channel in switches:
            stress[switch] = max(measure.largest_difference(time, columns[gate], columns[node], begin, STOP)
                                 for node in channel)
        worst = max(stress, key=stress.get)
        figures[f"oxide{suffix}_v"] = stress[worst]
        measure.note(f"largest oxide voltage from {begin * 1e9:g} ns {stress[worst]:.3f} V on {worst}")

    # LO power from vdd_lo's own source; the lo pins' sources stand for the divider and are apart
    figures["lo_power_mw"] = 1e3 * measure.average(time, columns["lo_supply_power"], START, STOP)
    figures["lo_pin_power_mw"] = 1e3 * measure.average(time, columns["lo_pin_power"], START, STOP)

    # output common mode with the LO running
    reference = measure.average(time, columns["v(vcm_bench)"], START, STOP)
    errors = []
    for channel, (positive, negative) in {"i": outputs[:2], "q": outputs[2:]}.items():
        common_mode = (columns[positive] + columns[negative]) / 2
        error = 1e3 * (measure.average(time, common_mode, START, STOP) - reference)
        figures[f"cm_error_{channel}_mv"] = error
        errors.append(abs(error))
    figures["cm_error_mv"] = max(errors)

    # the gates' bias against vcm
    figures["vlo_above_vcm_mv"] = 1e3 * (measure.average(time, columns["v(xrx.vlo)"], START, STOP) - reference)

    # drift of the gates' averages across the window, which shows whether Rb Cc had settled
    drifts = []
    for gate in gates:
        first = measure.average(time, columns[gate], START, START + 10 * LO_PERIOD)
        last = measure.average(time, columns[gate], STOP - 10 * LO_PERIOD, STOP)
        drifts.append(1e3 * abs(last - first))
    figures["gate_drift_mv"] = max(drifts)
    return figures


if __name__ == "__main__":
    measure.main(compute)
