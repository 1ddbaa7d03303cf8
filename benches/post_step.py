"""Figures of the step bench from its run folder."""

import measure

CODES = range(4)


def compute(folder):
    figures = {}
    zt = []
    for code in CODES:
        freq, response = measure.read_table(folder / f"zt_{code}.dat", ["frequency", "v(outp,outn)"])
        noise_freq, current = measure.read_table(folder / f"noise_{code}.dat", ["frequency", "inoise_spectrum"])
        (power,) = measure.read_values(folder / f"power_{code}.txt", ["power"])
        zt.append(measure.db(measure.at_frequency(freq, response, 1e6)))
        figures[f"zt_{code}_db"] = zt[-1]
        figures[f"in_{code}_pa"] = abs(measure.at_frequency(noise_freq, current, 1e6)) * 1e12
        figures[f"power_{code}_mw"] = power * 1e3
    steps, error = measure.gain_steps(zt)
    for code, step in enumerate(steps, 1):
        figures[f"step_{code}_db"] = step
    figures["step_error_db"] = error
    return figures


if __name__ == "__main__":
    measure.main(compute)
