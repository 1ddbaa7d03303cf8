"""Figures of the rx_startup bench from its run folder."""

import numpy as np

import measure
from post_rx import switch_terminals

# the baseband common mode counts as up once it stays this close to vcm
READY_WITHIN = 0.1


def common_mode_ready(time, nodes, reference, within=READY_WITHIN):
    """Time after which the average of nodes stays within `within` of reference (a waveform or a number).

    A common mode still outside at the run's end gives the run's length.
    """
    common_mode = np.mean(nodes, axis=0)
    return measure.settle_time(time, common_mode, np.zeros_like(common_mode), reference, time[0], within)


def worst_oxide(time, columns, switches, start, stop):
    """(volts, switch, moment) of the largest gate-to-source or gate-to-drain voltage over [start, stop]."""
    worst = (-1.0, None, None)
    for switch, gate, channel in switches:
        moments, gate_values = measure.window(time, columns[gate], start, stop)
        for node in channel:
            _, node_values = measure.window(time, columns[node], start, stop)
            stress = np.abs(gate_values - node_values)
            index = int(np.argmax(stress))
            if stress[index] > worst[0]:
                worst = (float(stress[index]), switch, float(moments[index]))
    if worst[1] is None:
        raise measure.MeasureError("no switches to judge")
    return worst


def compute(folder):
    vdd, vcm, ramp_end, run_end = measure.read_values(folder / "levels.txt",
                                                     ["vdd_level", "vcm_level", "ramp_end", "run_end"])
    switches = switch_terminals(folder)
    mixer_nodes = ["v(xrx.ip)", "v(xrx.in)", "v(xrx.qp)", "v(xrx.qn)"]
    names = ["time", "v(vcm_bench)", "v(xrx.vlo)"] + mixer_nodes
    names += sorted({node for _, gate, channel in switches for node in [gate] + channel} - set(names))
    columns = dict(zip(names, measure.read_table(folder / "rx_startup.dat", names)))
    time = columns["time"]
    if time[-1] < run_end * (1 - 1e-9):
        raise measure.MeasureError(f"{folder / 'rx_startup.dat'}: the run ends at {time[-1]:g} s, before {run_end:g} s")

    oxide, switch, moment = worst_oxide(time, columns, switches, time[0], time[-1])
    measure.note(f"largest oxide voltage {oxide:.3f} V on {switch} at {moment * 1e9:.2f} ns")
    ready = common_mode_ready(time, [columns[node] for node in mixer_nodes], columns["v(vcm_bench)"])

    # vlo against the sensed common mode once it is up
    common_mode = np.mean([columns[node] for node in mixer_nodes], axis=0)
    settled = min(ready + 20e-9, run_end - 10e-9)
    vlo_above = measure.average(time, columns["v(xrx.vlo)"] - common_mode, settled, run_end)
    return {
        "oxide_v": oxide,
        "oxide_at_ns": moment * 1e9,
        "cm_ready_ns": ready * 1e9,
        "vlo_above_cm_mv": vlo_above * 1e3,
    }


if __name__ == "__main__":
    measure.main(compute)
