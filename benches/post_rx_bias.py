"""Figures of the rx_bias bench from its run folder."""

import math

import numpy as np

import measure


def crossover(freq, loop_gain):
    """The frequency of the first downward unity crossing of the loop gain, interpolated in log frequency.

    A loop gain that never falls through unity within the sweep gives 0.
    """
    freq = np.asarray(freq, float)
    log_mag = np.log10(np.maximum(np.abs(np.asarray(loop_gain, complex)), 1e-30))
    for index in range(len(freq) - 1):
        if log_mag[index] >= 0 > log_mag[index + 1]:
            share = log_mag[index] / (log_mag[index] - log_mag[index + 1])
            return math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index]))
    return 0.0


def compute(folder):
    (vlo_above_vcm,) = measure.read_values(folder / "level.txt", ["vlo_above_vcm"])
    freq, vlo, vlo_s = measure.read_table(folder / "bias_voltage.dat", ["frequency", "v(vlo)", "v(vlo_s)"])
    freq_i, probe = measure.read_table(folder / "bias_current.dat", ["frequency", "vprobe_lo#branch"])
    measure.same_sweep(folder / "bias_current.dat", freq, freq_i)
    loop_gain = measure.tian_loop_gain(vlo, vlo_s, probe)
    return {
        "pm_deg": measure.phase_margin(freq, loop_gain),
        "crossover_mhz": crossover(freq, loop_gain) / 1e6,
        "dc_gain_db": measure.db(loop_gain[0]),
        "vlo_above_vcm_mv": 1e3 * vlo_above_vcm,
    }


if __name__ == "__main__":
    measure.main(compute)
