"""Figures of the rx_off bench from its run folder."""

import numpy as np

import measure

LO_PERIOD = 1 / 2.4e9
# whole LO periods at the end of the run
WINDOW_PERIODS = 24


def larger_magnitude(first, second):
    """The one of two signed values that lies further from 0."""
    return first if abs(first) >= abs(second) else second


def compute(folder):
    vdd, run_end, reference = measure.read_values(folder / "levels.txt", ["vdd_level", "run_end", "reference_current"])
    gates = [f"v(xrx.g{phase})" for phase in range(4)]
    names = ["time", "vsense_tia#branch", "lo_supply_current", "v(en)", "v(xrx.vlo)"] + gates
    columns = dict(zip(names, measure.read_table(folder / "rx_off.dat", names)))
    time = columns["time"]
    if time[-1] < run_end * (1 - 1e-9):
        raise measure.MeasureError(f"{folder / 'rx_off.dat'}: the run ends at {time[-1]:g} s, before {run_end:g} s")
    start = run_end - WINDOW_PERIODS * LO_PERIOD

    vdd_current = measure.average(time, columns["vsense_tia#branch"], start, run_end) - reference
    lo_current = measure.average(time, columns["lo_supply_current"], start, run_end)
    figures = {
        "off_vdd_ua": 1e6 * vdd_current,
        "off_vdd_lo_ua": 1e6 * lo_current,
        "off_current_ua": 1e6 * larger_magnitude(vdd_current, lo_current),
    }

    # levels that show the block is off
    _, en = measure.window(time, columns["v(en)"], start, run_end)
    _, vlo = measure.window(time, columns["v(xrx.vlo)"], start, run_end)
    figures["en_max_v"] = float(en.max())
    figures["vlo_off_mv"] = 1e3 * float(np.abs(vlo).max())
    figures["gate_max_v"] = max(float(measure.window(time, columns[gate], start, run_end)[1].max()) for gate in gates)
    return figures


if __name__ == "__main__":
    measure.main(compute)
