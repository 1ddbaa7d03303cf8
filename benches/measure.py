"""Figures of the TICAL testbenches, computed from the data that each deck writes with wrdata."""

import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# reading

def read_text(path):
    path = Path(path)
    try:
        return path, path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: can't read it ({error.strerror})") from None


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under the same name and comes back complex.
    """
    path, text = read_text(path)
    lines = text.split("\n")
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    header = lines[0].split() if lines else []
    if not header:
        raise MeasureError(f"{path}: empty, or no header of vector names")
    rows = []
    for number, line in enumerate(filter(str.strip, lines[1:]), 1):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}: row {number} holds something other than numbers") from None
        if len(rows[-1]) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(rows[-1])} numbers, the header {len(header)} names")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds nan or inf")
    columns = {}
    for index, name in enumerate(header):
        key = name.lower()
        if key in columns:
            columns[key] = columns[key] + 1j * rows[:, index]
        else:
            columns[key] = rows[:, index]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (found {', '.join(header)})")
    return [columns[name.lower()] for name in names]


def read_values(path, names):
    """Scalars from 'name = number' lines, as ngspice's print writes them."""
    path, text = read_text(path)
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    values = [found[name.lower()] for name in names]
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{path}: holds nan or inf")
    return values


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: a post script reads the run folder that signoff names")
    return Path(folder)


def note(text):
    """A remark for the post log, kept off the figures."""
    print(text, file=sys.stderr)


def report(figures):
    """Print figures as signoff reads them: one 'name = number' line each."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(compute):
    try:
        report(compute(run_folder()))
    except MeasureError as error:
        print(f"post failed: {error}", file=sys.stderr)
        sys.exit(1)


# frequency domain

def at_frequency(freq, values, target):
    """A complex response at target, interpolated linearly in log frequency, magnitude in dB and phase."""
    freq = np.asarray(freq, float)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    values = np.asarray(values, complex)
    with np.errstate(divide="ignore"):
        log_mag = np.log(np.abs(values))
    phase = np.unwrap(np.angle(values))
    x = np.log(freq)
    magnitude = np.exp(np.interp(math.log(target), x, log_mag))
    return magnitude * np.exp(1j * np.interp(math.log(target), x, phase))


def same_sweep(path, freq, other):
    """Two runs that are combined must share their frequencies."""
    if len(freq) != len(other) or not np.allclose(freq, other, rtol=1e-9):
        raise MeasureError(f"{path}: its frequencies differ from those of the run it is combined with")


def db(value):
    return 20 * math.log10(max(abs(value), 1e-30))


def bandwidth(freq, response, reference=1e6):
    """The first frequency above reference where |response| falls 3 dB under its value there.

    Interpolated in log frequency and dB. A response that never falls that far gives the sweep's end.
    """
    freq = np.asarray(freq, float)
    level = db(at_frequency(freq, response, reference)) - 20 * math.log10(math.sqrt(2))
    gain = np.array([db(value) for value in response])
    above = np.nonzero(freq > reference)[0]
    for index in above:
        if gain[index] < level:
            low = max(index - 1, 0)
            if freq[low] < reference:
                return reference
            share = (gain[low] - level) / (gain[low] - gain[index])
            return math.exp(math.log(freq[low]) + share * (math.log(freq[index]) - math.log(freq[low])))
    return freq[-1]


STEP_DB = 6.0


def gain_steps(zt_db, nominal=STEP_DB):
    """Steps between neighbouring gain codes, from code 0 down, and the largest error against nominal.

    A code whose transimpedance rises instead of falling gives a negative step, so an exchanged pair of
    codes reads as a large error.
    """
    values = [float(value) for value in zt_db]
    if len(values) < 2:
        raise MeasureError(f"a gain step needs two codes or more, got {len(values)}")
    if not all(map(math.isfinite, values)):
        raise MeasureError("a transimpedance of the gain steps is nan or inf")
    steps = [high - low for high, low in zip(values, values[1:])]
    return steps, max(abs(step - nominal) for step in steps)


# loop gain

def tian_loop_gain(v_drive, v_load, i_drive, injected=1.0):
    """Loop gain from Tian's double injection, at a break between a driving side and a load side.

    v_drive, v_load: node voltages on each side of the probe with the voltage injected (load minus drive).
    i_drive: current flowing from the probe into the driving side with the current injected into the break.
    A loop with negative feedback gives a positive real loop gain at low frequency.
    """
    v_drive, v_load, i_drive = (np.asarray(value, complex) for value in (v_drive, v_load, i_drive))
    voltage_ratio = -v_drive / v_load
    current_ratio = i_drive / (injected - i_drive)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, loop_gain):
    """The least phase margin over every downward unity crossing of the loop gain, in degrees.

    The phase is unwrapped from the lowest frequency, where a loop with positive feedback starts at -180.
    A loop gain that never crosses unity within the sweep has no margin to show and gives 0.
    """
    freq = np.asarray(freq, float)
    loop_gain = np.asarray(loop_gain, complex)
    phase = np.unwrap(np.angle(loop_gain))
    if phase[0] > math.pi / 2:
        phase -= 2 * math.pi
    elif phase[0] < -3 * math.pi / 2:
        phase += 2 * math.pi
    log_mag = np.log10(np.maximum(np.abs(loop_gain), 1e-30))
    margins = []
    for index in range(len(freq) - 1):
        if log_mag[index] >= 0 > log_mag[index + 1]:
            share = log_mag[index] / (log_mag[index] - log_mag[index + 1])
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            margins.append(180 + math.degrees(crossing))
    return min(margins) if margins else 0.0


# time domain

def integrate(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def window(time, values, start, stop):
    """The samples between start and stop, with both ends interpolated in."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return np.concatenate([[start], time[inside], [stop]]), np.concatenate([[edges[0]], values[inside], [edges[1]]])


def fundamental(time, values, frequency, start, stop):
    """Complex amplitude of the tone at frequency over [start, stop], a whole number of periods.

    A signal a sin(2 pi f t + phi) gives a exp(j phi).
    """
    time, values = window(time, values, start, stop)
    angle = 2 * math.pi * frequency * time
    span = stop - start
    in_phase = 2 / span * integrate(time, values * np.sin(angle))
    quadrature = 2 / span * integrate(time, values * np.cos(angle))
    return complex(in_phase, quadrature)


def peak_to_peak(time, values, start, stop):
    time, values = window(time, values, start, stop)
    return float(values.max() - values.min())


def average(time, values, start, stop):
    time, values = window(time, values, start, stop)
    return integrate(time, values) / (stop - start)


def settle_time(time, common_mode, differential, target, start, tolerance=0.01):
    """Time from start after which the common mode stays within tolerance of target and the differential output within tolerance of 0.

    target may be a waveform or a number. A run that ends out of tolerance gives its length after start.
    """
    time = np.asarray(time, float)
    error = np.maximum(np.abs(np.asarray(common_mode) - target), np.abs(np.asarray(differential)))
    after = time >= start
    if not after.any():
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {start:g} s")
    time, error = time[after], error[after]
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1] - start)
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


# operating point

def least_margin(values):
    """The least VDS - VDSAT in volts, with its device, from {device: (vds, vdsat)}.

    ngspice gives PMOS values with either sign, so magnitudes are compared.
    """
    if not values:
        raise MeasureError("no devices to judge")
    margins = {device: abs(vds) - abs(vdsat) for device, (vds, vdsat) in values.items()}
    device = min(margins, key=margins.get)
    return margins[device], device


# netlists

KIT_PREFIX = "sky130_fd_pr__"
MOSFETS = ("nfet_", "pfet_")


class Transistor:
    """One kit MOSFET of a flattened subcircuit, with its operating point once it is known."""

    def __init__(self, name, model, drain, gate, source):
        self.name, self.model = name, model
        self.drain, self.gate, self.source = drain, gate, source
        self.vds = self.vdsat = None

    @property
    def channel(self):
        # Magic gives each finger its own drain and source order, so the two are taken as a pair
        return {self.drain, self.source}

    def __repr__(self):
        return f"{self.name} ({self.model} d={self.drain} g={self.gate} s={self.source})"


def spice_lines(path):
    """Logical lines of a SPICE file, lower case, continuations joined, comments and control blocks left out."""
    path, text = read_text(path)
    lines, control = [], False
    for raw in text.lower().split("\n"):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return path, lines


def words(line):
    """The words of a netlist line, with 'key = value' joined and each brace expression kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"[^\s{]*\{[^}]*\}\S*|\S+", line)


def read_netlists(paths):
    """Subcircuits {name: (ports, instances)} and the top level's instances, from every file given.

    An instance is (name, nodes, cell, parameters) for each X line; other elements are left out.
    """
    cells, top = {}, []
    for source in paths:
        path, lines = spice_lines(source)
        current = None
        for line in lines:
            parts = words(line)
            if parts[0] == ".subckt":
                if current is not None or len(parts) < 2:
                    raise MeasureError(f"{path}: '{line}' opens a subcircuit where none can start")
                name = parts[1]
                if name in cells:
                    raise MeasureError(f"{path}: subcircuit {name} is defined twice")
                ports = [word for word in parts[2:] if "=" not in word and word != "params:"]
                current = cells[name] = (ports, [])
            elif parts[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends without .subckt")
                current = None
            elif parts[0].startswith("x"):
                plain = [word for word in parts if "=" not in word]
                if len(plain) < 3:
                    raise MeasureError(f"{path}: '{line}' has no nodes and cell")
                parameters = " ".join(word for word in parts if "=" in word)
                (top if current is None else current[1]).append((plain[0], plain[1:-1], plain[-1], parameters))
        if current is not None:
            raise MeasureError(f"{path}: a subcircuit is not closed by .ends")
    return cells, top


def instance_path(cells, top, cell):
    """The dotted path of the one instance of cell in the circuit, as ngspice names it."""
    found = []

    def descend(instances, prefix, depth):
        if depth > 50:
            raise MeasureError("subcircuits nest more than 50 deep; is one instantiating itself?")
        for name, nodes, child, _ in instances:
            if child == cell:
                found.append(prefix + name)
            elif child in cells:
                descend(cells[child][1], prefix + name + ".", depth + 1)

    descend(top, "", 0)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances of {cell} in the circuit, where one is wanted")
    return found[0]


class KitDevice:
    """One kit device of a flattened subcircuit: its instance path, model, nets and parameters."""

    def __init__(self, path, model, nets, parameters):
        self.path, self.model, self.nets, self.parameters = path, model, nets, parameters

    def __repr__(self):
        return f"{'.'.join(self.path)} ({self.model} {' '.join(self.nets)})"


def kit_devices(cells, cell):
    """Every kit device inside cell, with its nets as the cell sees them.

    Nets are the cell's own: its ports by name, inner nets by their path joined with '_', as in Magic's
    flat extraction. A net piece NET__N of a resistive extraction counts as NET.
    """
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell} in the netlists")
    devices = []

    def net(name):
        return name.split("__")[0]

    def descend(name, nodes, path):
        ports, instances = cells[name]
        if len(nodes) != len(ports):
            raise MeasureError(f"{'.'.join(path) or cell} gives {len(nodes)} nodes to {name}, which has {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        for instance, connections, child, parameters in instances:
            connected = [mapping.get(node) or (node if node in ("0", "gnd") else "_".join(path + [node]))
                         for node in connections]
            if child in cells:
                if len(path) > 50:
                    raise MeasureError(f"{cell} nests more than 50 deep; is {child} instantiating itself?")
                descend(child, connected, path + [instance])
            elif child.startswith(KIT_PREFIX):
                devices.append(KitDevice(path + [instance], child[len(KIT_PREFIX):], [net(n) for n in connected], parameters))
            else:
                raise MeasureError(f"{instance} in {name} is a {child}, which is neither in the netlists nor a kit device")

    descend(cell, cells[cell][0], [])
    return devices


def flatten(cells, cell, prefix):
    """Every kit MOSFET inside cell, named as ngspice names it under the instance path prefix."""
    transistors = []
    for device in kit_devices(cells, cell):
        if device.model.startswith(MOSFETS):
            if len(device.nets) != 4:
                raise MeasureError(f"{device.path[-1]} in {cell} has {len(device.nets)} nodes, a MOSFET 4")
            full = ".".join(["m", prefix] + device.path + ["m" + KIT_PREFIX + device.model])
            transistors.append(Transistor(full, device.model, *device.nets[:3]))
    return transistors


def read_shown(path):
    """{device: {parameter: value}} from ngspice's show with altshow set, one block per device."""
    path, text = read_text(path)
    found, current = {}, None
    for line in text.split("\n"):
        header = re.fullmatch(r"(\S+):", line.strip())
        if header and not line.startswith(" "):
            current = found.setdefault(header[1].lower(), {})
            continue
        parts = line.split()
        if current is None or len(parts) != 2:
            continue
        try:
            current[parts[0].lower()] = float(parts[1])
        except ValueError:
            raise MeasureError(f"{path}: '{line.strip()}' is not a number") from None
    if not found:
        raise MeasureError(f"{path}: no device blocks; was show run with altshow set?")
    return found


def operating_points(transistors, shown, path):
    """Fills vds and vdsat of each transistor from read_shown's result."""
    for transistor in transistors:
        values = shown.get(transistor.name.lower())
        if values is None:
            raise MeasureError(f"{path}: no block for {transistor.name}, which the netlists hold")
        try:
            transistor.vds, transistor.vdsat = values["vds"], values["vdsat"]
        except KeyError:
            raise MeasureError(f"{path}: {transistor.name} lacks vds or vdsat") from None
        if not (math.isfinite(transistor.vds) and math.isfinite(transistor.vdsat)):
            raise MeasureError(f"{path}: holds nan or inf for {transistor.name}")
    return transistors


# full-scale tone and gain-code changes

def whole_periods(frequency, start, stop):
    """The number of periods of frequency in [start, stop], which must be whole."""
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"{start:g} to {stop:g} s holds {periods:g} periods of {frequency:g} Hz, "
                           "where a whole number belongs")
    return round(periods)


def harmonic_dbc(time, values, frequency, order, start, stop):
    """The order-th harmonic of the tone at frequency against the tone, in dBc, over whole periods."""
    whole_periods(frequency, start, stop)
    tone = abs(fundamental(time, values, frequency, start, stop))
    if tone == 0:
        raise MeasureError(f"no tone at {frequency:g} Hz to compare harmonic {order} with")
    return db(abs(fundamental(time, values, order * frequency, start, stop)) / tone)


def steady_tone(time, values, frequency, start, stop, harmonics=5):
    """An offset plus the tone at frequency and its harmonics, fitted over whole periods in [start, stop].

    Gives the fit as a function of time, and the tone's peak.
    """
    whole_periods(frequency, start, stop)
    offset = average(time, values, start, stop)
    terms = [(order, fundamental(time, values, order * frequency, start, stop)) for order in range(1, harmonics + 1)]

    def waveform(at):
        at = np.asarray(at, float)
        total = np.full(at.shape, offset)
        for order, amplitude in terms:
            angle = 2 * math.pi * order * frequency * at
            total += amplitude.real * np.sin(angle) + amplitude.imag * np.cos(angle)
        return total

    return waveform, abs(terms[0][1])


def tone_settle_time(time, differential, common_mode, target, change, frequency, fit_start, fit_stop,
                     tolerance=0.01, cm_tolerance=0.01):
    """Time from change after which the differential output stays within tolerance of its new steady tone
    and the common mode within cm_tolerance of target.

    The steady tone is fitted over [fit_start, fit_stop], and tolerance is a share of its peak. target may be
    a waveform or a number. An output still outside at fit_stop gives fit_stop - change.
    """
    if not change < fit_start < fit_stop:
        raise MeasureError(f"the fit window {fit_start:g} to {fit_stop:g} s must follow the code change at {change:g} s")
    steady, peak = steady_tone(time, differential, frequency, fit_start, fit_stop)
    band = max(tolerance * peak, 1e-15)
    moments, differential = window(time, differential, change, fit_stop)
    _, common_mode = window(time, common_mode, change, fit_stop)
    if np.ndim(target):
        _, target = window(time, target, change, fit_stop)
    # both errors in units of their own tolerance, so that settle_time judges them against 1
    dm_error = (differential - steady(moments)) / band
    cm_error = (common_mode - target) / cm_tolerance
    return settle_time(moments, cm_error, dm_error, 0.0, change, tolerance=1.0)


# receiver: tones, LO gates and their overlap

def tone(time, values, frequency, start, stop, least):
    """Complex amplitude of the tone at frequency over whole periods in [start, stop], as fundamental gives it.

    A tone under least in magnitude was not found, and raises rather than giving a phase of noise.
    """
    whole_periods(frequency, start, stop)
    amplitude = fundamental(time, values, frequency, start, stop)
    if not abs(amplitude) >= least:
        raise MeasureError(f"no tone at {frequency:g} Hz: {abs(amplitude):.3g} against at least {least:.3g}")
    return amplitude


def signed_phase_deg(reference, other):
    """Phase of the complex amplitude other against reference, in degrees from -180 to 180.

    Positive when other leads, so a Q channel 90 degrees ahead of I reads +90 and the same channel
    inverted reads -90.
    """
    if reference == 0 or other == 0:
        raise MeasureError("a phase needs two tones, and one of them is 0")
    return math.degrees(cmath.phase(other / reference))


def above_intervals(time, values, level, start, stop):
    """The spans of [start, stop] in which values lie above level, their ends interpolated linearly.

    Gives an array of (begin, end) rows in time order.
    """
    time, values = window(time, values, start, stop)
    above = values > level
    begins, ends = [], []
    if above[0]:
        begins.append(time[0])
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - values[index]) / (values[index + 1] - values[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        (begins if above[index + 1] else ends).append(moment)
    if above[-1]:
        ends.append(time[-1])
    return np.column_stack([begins, ends]) if begins else np.zeros((0, 2))


def share_above(time, values, level, period, start, stop):
    """The share of [start, stop], a whole number of periods, that values spend above level."""
    whole_periods(1 / period, start, stop)
    spans = above_intervals(time, values, level, start, stop)
    return float(np.sum(spans[:, 1] - spans[:, 0])) / (stop - start)


def both_above(time, first, second, level, start, stop):
    """The spans of [start, stop] in which first and second both lie above level."""
    spans_first = above_intervals(time, first, level, start, stop)
    spans_second = above_intervals(time, second, level, start, stop)
    shared = []
    for begin, end in spans_first:
        for other_begin, other_end in spans_second:
            if other_begin < end and begin < other_end:
                shared.append((max(begin, other_begin), min(end, other_end)))
    shared.sort()
    return np.array(shared) if shared else np.zeros((0, 2))


def longest_overlap(time, first, second, level, period, start, stop):
    """The longest time that first and second are both above level within any one period of [start, stop].

    Any stretch of one period counts, not only those aligned with start, so an overlap that straddles
    a period's boundary is not split in two.
    """
    whole_periods(1 / period, start, stop)
    spans = both_above(time, first, second, level, start, stop)
    longest = 0.0
    for begin, _ in spans:
        end = begin + period
        clipped = np.minimum(spans[:, 1], end) - np.maximum(spans[:, 0], begin)
        longest = max(longest, float(np.sum(np.maximum(clipped, 0.0))))
    return longest


def largest_difference(time, first, second, start, stop):
    """The largest |first - second| over [start, stop]."""
    moments, first = window(time, first, start, stop)
    _, second = window(time, second, start, stop)
    return float(np.max(np.abs(first - second)))


# receiver records: deck parameters, image rejection and a level found between runs

SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (10meg, 200u, 1.1e-6); anything else raises."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|mil|m|u|n|p|f)?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match[1]) * SPICE_SCALES.get(match[2], 1.0)


def read_parameters(path, names):
    """The values of .param lines in a deck as ngspice ran it, the first line of each name counting.

    signoff puts the parameters it sets ahead of the deck's own lines and drops those, so the first
    line is the one simulated. A parameter given as an expression raises, as does a missing one.
    """
    path, lines = spice_lines(path)
    found = {}
    for line in lines:
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                found.setdefault(name, value)
    values = []
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"{path}: no .param {name}")
        try:
            values.append(spice_number(found[name.lower()]))
        except MeasureError:
            raise MeasureError(f"{path}: .param {name} is '{found[name.lower()]}', where a number belongs") from None
    return values


def image_rejection_db(gain, phase_deg):
    """Image rejection of a quadrature pair from its Q/I amplitude ratio and signed I/Q phase.

    The phase error is taken from +90 degrees, so a Q channel that lags (-90) converts the image in
    place of the wanted side and reads strongly negative. A pair that matches exactly has no finite
    rejection and raises, as does a ratio that is not positive.
    """
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(phase_deg)):
        raise MeasureError(f"image rejection needs a positive gain ratio and a phase, got {gain:g} and {phase_deg:g}")
    cross = 2 * gain * math.sin(math.radians(phase_deg))
    wanted, image = 1 + cross + gain ** 2, 1 - cross + gain ** 2
    if not image > 1e-15 * wanted:
        raise MeasureError(f"I and Q match exactly (gain ratio {gain:g}, phase {phase_deg:g} deg), so the rejection is unbounded")
    return 10 * math.log10(wanted / image)


def level_at(levels_db, values, target):
    """The level at which values reach target, by linear interpolation in dB between neighbouring levels.

    levels_db rise. Gives (level, how), how being "interpolated", or "extrapolated" from the two end levels
    when target lies beyond every value. Fewer than two levels, or two values alike at the ends, raise.
    """
    levels_db = [float(level) for level in levels_db]
    values = [float(value) for value in values]
    if len(levels_db) < 2 or len(values) != len(levels_db):
        raise MeasureError(f"a level needs two runs or more, got {len(levels_db)} levels and {len(values)} values")
    if not all(map(math.isfinite, levels_db + values)):
        raise MeasureError("a level or a value to interpolate is nan or inf")
    if any(high <= low for low, high in zip(levels_db, levels_db[1:])):
        raise MeasureError(f"levels {levels_db} do not rise")
    pairs = list(zip(levels_db, values))
    for (low, below), (high, above) in zip(pairs, pairs[1:]):
        if min(below, above) <= target <= max(below, above) and below != above:
            return low + (target - below) / (above - below) * (high - low), "interpolated"
    ends = pairs[-2:] if abs(values[-1] - target) <= abs(values[0] - target) else pairs[:2]
    (low, below), (high, above) = ends
    if below == above:
        raise MeasureError(f"the values at {low:g} and {high:g} dB are alike, so {target:g} can't be extrapolated")
    return low + (target - below) / (above - below) * (high - low), "extrapolated"
