"""Figures of the tran bench from its run folder."""

import math
import os

import measure

PEAK = 100e-6
BLOCKER = 200e-6
FREQUENCY = 1e6
# whole periods of 1, 20, 39 MHz and of the 32 MHz aggressor
START, STOP = 1e-6, 4e-6


def two_tones():
    tones = os.environ.get("SIGNOFF_TONES", "1")
    try:
        tones = float(tones)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_TONES is '{tones}', where 1 or 2 belongs") from None
    if tones not in (1, 2):
        raise measure.MeasureError(f"SIGNOFF_TONES is {tones:g}, where 1 or 2 belongs")
    return tones == 2


def compute(folder):
    time, output, rail, supply = measure.read_table(
        folder / "tran.dat", ["time", "v(outp,outn)", "v(vdd_chip,vss_chip)", "v(vdd_chip)"])
    tone = measure.fundamental(time, output, FREQUENCY, START, STOP)
    measure.note(f"fundamental phase {math.degrees(math.atan2(tone.imag, tone.real)):.1f} deg against the source")
    figures = {
        "zt_db": measure.db(abs(tone) / PEAK),
        # chip vdd against the board ground, and the supply across the chip
        "ripple_mv": measure.peak_to_peak(time, supply, START, STOP) * 1e3,
        "rail_ripple_mv": measure.peak_to_peak(time, rail, START, STOP) * 1e3,
    }
    if two_tones():
        # against the output that a 200 uA tone at 1 MHz gives, from this run's 100 uA tone
        time, output = measure.read_table(folder / "tones.dat", ["time", "v(outp,outn)"])
        product = measure.fundamental(time, output, FREQUENCY, START, STOP)
        figures["im3_dbc"] = measure.db(product) - measure.db(abs(tone) * BLOCKER / PEAK)
    return figures


if __name__ == "__main__":
    measure.main(compute)
