"""Figures of the rx bench for the receiver records (make rx-record), from its run folder."""

import math
import sys

import measure
import post_rx_sequence

# the gates' averages settle through Rb Cc in the first 100 ns, as in post_rx.py
SETTLED = 100e-9

# an output tone under 1 mV is taken as missing, against tens to hundreds of mV expected
LEAST_TONE = 1e-3

CHANNELS = post_rx_sequence.CHANNELS
OFFSETS = ["tone_a_offset", "tone_b_offset", "tone_c_offset"]
AMPLITUDES = ["tone_a_amplitude", "tone_b_amplitude", "tone_c_amplitude"]


def read_run(folder, levels=True):
    """Time, the I and Q differential outputs, the window after settling and the tones as simulated.

    The short bench leaves the amplitudes as expressions of rf_amplitude, so the image record reads
    only the offsets.
    """
    names = OFFSETS + AMPLITUDES * levels
    tones = dict(zip(names, measure.read_parameters(folder / "run.sp", names)))
    names = ["time"] + [node for pair in CHANNELS.values() for node in pair]
    columns = dict(zip(names, measure.read_table(folder / "rx.dat", names)))
    time = columns["time"]
    outputs = {channel: columns[positive] - columns[negative] for channel, (positive, negative) in CHANNELS.items()}
    start, stop = SETTLED, float(time[-1])
    if stop <= start:
        raise measure.MeasureError(f"the run ends at {stop:g} s, before the gates settle at {start:g} s")
    return time, outputs, (start, stop), tones


def blockers(folder):
    """IM3 product of blockers a and b at |2 fa - fb| against the wanted tone c, on I and Q."""
    time, outputs, (start, stop), tones = read_run(folder)
    product = abs(2 * tones["tone_a_offset"] - tones["tone_b_offset"])
    wanted = tones["tone_c_offset"]
    if not (tones["tone_a_amplitude"] > 0 and tones["tone_b_amplitude"] > 0 and tones["tone_c_amplitude"] > 0):
        raise measure.MeasureError("the blocker record needs both blockers and the wanted tone on")
    for frequency in (product, wanted, tones["tone_a_offset"], tones["tone_b_offset"]):
        measure.whole_periods(frequency, start, stop)
    figures = {}
    for channel, output in outputs.items():
        reference = abs(measure.tone(time, output, wanted, start, stop, LEAST_TONE))
        distortion = abs(measure.fundamental(time, output, product, start, stop))
        figures[f"im3_{channel}_dbc"] = measure.db(distortion / reference)
        figures[f"product_{channel}_uv"] = 1e6 * distortion
        figures[f"wanted_{channel}_mv"] = 1e3 * reference
    figures["im3_dbc"] = max(figures["im3_i_dbc"], figures["im3_q_dbc"])
    return figures


def image(folder):
    """I and Q gain and phase at tones a and b, and the image rejection that they give."""
    time, outputs, (start, stop), tones = read_run(folder, levels=False)
    figures = {}
    for suffix, key in (("", "tone_a_offset"), ("_b", "tone_b_offset")):
        tone_i = measure.tone(time, outputs["i"], tones[key], start, stop, LEAST_TONE)
        tone_q = measure.tone(time, outputs["q"], tones[key], start, stop, LEAST_TONE)
        gain = abs(tone_q) / abs(tone_i)
        phase = measure.signed_phase_deg(tone_i, tone_q)
        figures[f"iq_gain{suffix}_db"] = measure.db(gain)
        figures[f"iq_phase{suffix}_deg"] = phase
        figures[f"irr{suffix}_db"] = measure.image_rejection_db(gain, phase)
    figures["irr_worst_db"] = min(figures["irr_db"], figures["irr_b_db"])
    return figures


def fullscale(folder):
    """Output peak and HD3 of tone c alone, on I and Q."""
    time, outputs, (start, stop), tones = read_run(folder)
    if tones["tone_a_amplitude"] or tones["tone_b_amplitude"]:
        raise measure.MeasureError("the full-scale record needs tones a and b off")
    frequency = tones["tone_c_offset"]
    figures = {"rf_ua": 1e6 * tones["tone_c_amplitude"]}
    for channel, output in outputs.items():
        figures[f"out_peak_{channel}_v"] = abs(measure.tone(time, output, frequency, start, stop, LEAST_TONE))
        figures[f"hd3_{channel}_dbc"] = measure.harmonic_dbc(time, output, frequency, 3, start, stop)
    figures["out_peak_v"] = min(figures["out_peak_i_v"], figures["out_peak_q_v"])
    figures["hd3_dbc"] = max(figures["hd3_i_dbc"], figures["hd3_q_dbc"])
    return figures


RECORDS = {"blockers": blockers, "image": image, "fullscale": fullscale, "sequence": post_rx_sequence.compute}


def figures_of(record, folder):
    if record not in RECORDS:
        raise measure.MeasureError(f"no record {record!r}; there are {', '.join(RECORDS)}")
    figures = RECORDS[record](folder)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise measure.MeasureError(f"{', '.join(bad)} came out nan or inf")
    return figures


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(f"usage: python3 benches/post_rx_record.py {'|'.join(RECORDS)}", file=sys.stderr)
        sys.exit(2)
    measure.main(lambda folder: figures_of(sys.argv[1], folder))
