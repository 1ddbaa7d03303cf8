"""Figures of a run of the receiver sequence record (make rx-record), from its run folder."""

import measure
from post_rx import switch_terminals
from post_rx_startup import common_mode_ready, worst_oxide

CHANNELS = {"i": ("v(outip)", "v(outin)"), "q": ("v(outqp)", "v(outqn)")}

# the outputs count as settled as in the startup and wakeup rows
SETTLE_WITHIN = 0.01
# 24 LO periods, as the receiver's off bench averages
STAY_SETTLED = 10e-9
MIXER_NODES = ["v(xrx.ip)", "v(xrx.in)", "v(xrx.qp)", "v(xrx.qn)"]


def settled_after(time, columns, vcm, start, stop):
    """Time from start until both channels' outputs stay settled, within [start, stop]."""
    inside = time <= stop
    times = []
    for positive, negative in CHANNELS.values():
        top, bottom = columns[positive][inside], columns[negative][inside]
        times.append(measure.settle_time(time[inside], (top + bottom) / 2, top - bottom, vcm[inside], start,
                                         SETTLE_WITHIN))
    return max(times)


def compute(folder):
    """Oxide over each phase of the run, and how long the outputs take to settle after en rises."""
    names = ["vdd_level", "vcm_level", "start_off", "ramp_end", "off_at", "on_at", "run_end"]
    _, _, start_off, ramp_end, off_at, on_at, run_end = measure.read_values(folder / "levels.txt", names)
    switches = switch_terminals(folder)
    nodes = ["v(vcm_bench)", *MIXER_NODES] + [node for pair in CHANNELS.values() for node in pair]
    nodes += sorted({node for _, gate, channel in switches for node in [gate] + channel} - set(nodes))
    columns = dict(zip(["time"] + nodes, measure.read_table(folder / "rx_sequence.dat", ["time"] + nodes)))
    time, vcm = columns["time"], columns["v(vcm_bench)"]
    if time[-1] < run_end * (1 - 1e-9):
        raise measure.MeasureError(f"{folder / 'rx_sequence.dat'}: the run ends at {time[-1]:g} s, before {run_end:g} s")
    # a run from the off state may end before en falls again
    fits = 0 < off_at < on_at < run_end if start_off == 0 else 0 < on_at < min(off_at, run_end)
    if start_off not in (0, 1) or not fits:
        raise measure.MeasureError(f"{folder / 'levels.txt'}: start_off {start_off:g}, en edges at {off_at:g} and "
                                   f"{on_at:g} s do not fit a run of {run_end:g} s")
    # a run from 0 V uses uic, whose first sample lies a step after 0 s
    first = float(time[0])
    if start_off == 0:
        phases = {"powerup": (first, off_at), "en_low": (off_at, on_at), "en_high": (on_at, run_end)}
        figures = {"powerup_settle_us": 1e6 * settled_after(time, columns, vcm, ramp_end, off_at),
                   "cm_ready_ns": 1e9 * common_mode_ready(
                       time[time <= off_at], [columns[node][time <= off_at] for node in MIXER_NODES], vcm[time <= off_at])}
    else:
        phases = {"start": (first, on_at), "en_high": (on_at, min(off_at, run_end))}
        if off_at < run_end:
            phases["en_low"] = (off_at, run_end)
        figures = {}
    for phase, (start, stop) in phases.items():
        figures[f"oxide_{phase}_v"] = worst_oxide(time, columns, switches, start, stop)[0]
    figures["oxide_worst_v"] = max(figures[f"oxide_{phase}_v"] for phase in phases)
    window = phases["en_high"][1] - on_at
    wake = settled_after(time, columns, vcm, on_at, phases["en_high"][1])
    figures["wake_us"] = 1e6 * wake
    # Outputs out of tolerance at the window's end read about the window's length, which is no wake-up;
    # they count as settled only when they stay in tolerance for the window's last STAY_SETTLED
    figures["wake_settled"] = float(wake <= window - STAY_SETTLED)
    return figures


if __name__ == "__main__":
    measure.main(compute)
