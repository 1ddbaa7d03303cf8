"""Figures of the startup and startup_slow benches from their run folders."""

import measure


def compute(folder):
    ramp_end, run_end = measure.read_values(folder / "ramp.txt", ["ramp_end", "run_end"])
    time, outp, outn, vcm, supply, current = measure.read_table(
        folder / "startup.dat", ["time", "v(outp)", "v(outn)", "v(vcm)", "v(supply)", "vsense_tia#branch"])
    if time[-1] < run_end * (1 - 1e-9):
        raise measure.MeasureError(f"{folder / 'startup.dat'}: the run ends at {time[-1]:g} s, before {run_end:g} s")
    settle = measure.settle_time(time, (outp + outn) / 2, outp - outn, vcm, ramp_end)
    power = measure.average(time, supply * current, run_end - 1e-6, run_end)
    return {"settle_us": settle * 1e6, "power_mw": power * 1e3}


if __name__ == "__main__":
    measure.main(compute)
