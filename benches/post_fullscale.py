"""Figures of the fullscale bench from its run folder."""

import measure

FREQUENCY = 1e6
# whole periods of the tone and of the 32 MHz aggressor, after the tone's start has settled
START, STOP = 1e-6, 2e-6


def compute(folder):
    zt, tone = measure.read_values(folder / "tone.txt", ["zt", "tone"])
    measure.note(f"|Zt| {zt:.1f} ohm at 1 MHz, tone {tone * 1e6:.1f} uA peak")
    time, output = measure.read_table(folder / "fullscale.dat", ["time", "v(outp,outn)"])
    return {
        "hd3_dbc": measure.harmonic_dbc(time, output, FREQUENCY, 3, START, STOP),
        "out_peak_v": abs(measure.fundamental(time, output, FREQUENCY, START, STOP)),
    }


if __name__ == "__main__":
    measure.main(compute)
