"""Figures of the psr bench from its run folder."""

import measure


def compute(folder):
    freq, supply, output = measure.read_table(folder / "psr.dat", ["frequency", "v(supply)", "v(outp,outn)"])
    ripple = abs(measure.at_frequency(freq, supply, 1e6))
    cm_out, cm_ref, offset = measure.read_values(folder / "op.txt", ["cm_out", "cm_ref", "offset"])
    return {
        "psrr_db": measure.db(ripple) - measure.db(measure.at_frequency(freq, output, 1e6)),
        "cm_error_mv": abs(cm_out - cm_ref) * 1e3,
        "offset_mv": abs(offset) * 1e3,
    }


if __name__ == "__main__":
    measure.main(compute)
