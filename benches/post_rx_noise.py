"""Figure of the receiver noise bench from its run folder."""

import math

import measure


def compute(folder):
    freq, current, output = measure.read_table(folder / "rx_noise.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"])

    # Referred through the held switch, whose current gain is near 1, and without the noise that the LO
    # folds in. In operation the 25% mixer converts with sqrt(2)/pi, so the same output noise referred
    # through it reads pi/sqrt(2) (6.9 dB) higher, which the second figure applies.
    held = abs(measure.at_frequency(freq, current, 1e6)) * 1e12
    return {"in_rf_estimate_pa": held, "in_rf_converted_estimate_pa": held * math.pi / math.sqrt(2)}


if __name__ == "__main__":
    measure.main(compute)
