"""Figures of the off bench from its run folder."""

import measure

REFERENCE = 20e-6
AGGRESSOR_PERIOD = 31.25e-9


def compute(folder):
    start, stop = measure.read_values(folder / "window.txt", ["window_start", "window_end"])
    time, _, _, current = measure.read_table(folder / "off.dat", ["time", "v(en)", "v(supply)", "vsense_tia#branch"])
    if time[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"{folder / 'off.dat'}: the run ends at {time[-1]:g} s, before {stop:g} s")

    # whole aggressor periods, so that the rail's ripple adds no charge to the average
    measure.whole_periods(1 / AGGRESSOR_PERIOD, start, stop)
    drawn = measure.average(time, current, start, stop)
    return {"current_ua": (drawn - REFERENCE) * 1e6}


if __name__ == "__main__":
    measure.main(compute)
