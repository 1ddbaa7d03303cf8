"""Figures of the codechange bench from its run folder."""

import measure

FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY
CM_TOLERANCE = 10e-3


def compute(folder):
    up_at, down_at, run_end = measure.read_values(folder / "timing.txt", ["up_at", "down_at", "run_end"])
    time, output, outp, outn, vcm = measure.read_table(
        folder / "codechange.dat", ["time", "v(outp,outn)", "v(outp)", "v(outn)", "v(vcm)"])
    if time[-1] < run_end * (1 - 1e-9):
        raise measure.MeasureError(f"{folder / 'codechange.dat'}: the run ends at {time[-1]:g} s, before {run_end:g} s")
    common_mode = (outp + outn) / 2
    figures = {}

    # each change is judged against the last period before the next one, or before the run's end
    for name, change, end in (("settle_up_us", up_at, down_at), ("settle_down_us", down_at, run_end)):
        start = end - PERIOD
        settle = measure.tone_settle_time(time, output, common_mode, vcm, change, FREQUENCY, start, end,
                                          cm_tolerance=CM_TOLERANCE)
        figures[name] = settle * 1e6

        # The full-scale tone moves the common mode at twice its frequency, which these notes tell
        # apart from the change's own transient.
        _, error = measure.window(time, common_mode - vcm, start, end)
        steady, _ = measure.steady_tone(time, common_mode - vcm, FREQUENCY, start, end)
        own = measure.tone_settle_time(time, output, common_mode, vcm + steady(time), change, FREQUENCY, start, end,
                                       cm_tolerance=CM_TOLERANCE)
        measure.note(f"{name}: steady common mode {error.min() * 1e3:.2f} to {error.max() * 1e3:.2f} mV from vcm; "
                     f"{own * 1e6:.3f} us against its own steady waveform")
    return figures


if __name__ == "__main__":
    measure.main(compute)
