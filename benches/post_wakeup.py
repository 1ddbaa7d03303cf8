"""Figures of the wakeup bench from its run folder."""

import measure


def compute(folder):
    en_at, run_end = measure.read_values(folder / "timing.txt", ["en_at", "run_end"])
    time, outp, outn, vcm, _ = measure.read_table(
        folder / "wakeup.dat", ["time", "v(outp)", "v(outn)", "v(vcm)", "v(en)"])
    if time[-1] < run_end * (1 - 1e-9):
        raise measure.MeasureError(f"{folder / 'wakeup.dat'}: the run ends at {time[-1]:g} s, before {run_end:g} s")
    if not 0 < en_at < run_end:
        raise measure.MeasureError(f"{folder / 'timing.txt'}: en rises at {en_at:g} s, outside the run of {run_end:g} s")

    # where the outputs sat just before en rose, for the log
    common_mode = (outp + outn) / 2
    off_level = measure.average(time, common_mode, en_at - 50e-9, en_at)
    measure.note(f"output common mode {off_level:.3f} V before en rose")

    settle = measure.settle_time(time, common_mode, outp - outn, vcm, en_at)
    return {"settle_us": settle * 1e6}


if __name__ == "__main__":
    measure.main(compute)
