"""Small-signal equations of the Verilog-A op-amp (model/tical.va) and their fit to measured responses."""

import math

import numpy as np
from scipy import linalg, optimize

# fitted in log space; cc and rz are read from the netlist and held
FITTED = ("gm1", "g1", "c1", "gm2", "g2", "c2", "c3")
HELD = ("cc", "rz")
# only c3 / g3 shows in the response, so the further pole's conductance is fixed
POLE_CONDUCTANCE = 1e-3


class FitError(Exception):
    pass


def matrices(p):
    """Half-circuit nodal matrices G + sC over nodes u, x, z, o, and the input and output vectors.

    u is the further pole, x the stage-1 output, z the Miller node and o the output. The input
    drives u through g3, and a test current enters o.
    """
    g = np.array([
        [p["g3"], 0, 0, 0],
        [p["gm1"], p["g1"] + 1 / p["rz"], -1 / p["rz"], 0],
        [0, -1 / p["rz"], 1 / p["rz"], 0],
        [0, p["gm2"], 0, p["g2"]],
    ])
    c = np.array([
        [p["c3"], 0, 0, 0],
        [0, p["c1"], 0, 0],
        [0, 0, p["cc"], -p["cc"]],
        [0, 0, -p["cc"], p["cc"] + p["c2"]],
    ])
    drive = np.array([p["g3"], 0, 0, 0])
    test = np.array([0, 0, 0, 1.0])
    return g, c, drive, test


def responses(p, freq):
    """Open-circuit gain A (output over input) and output impedance Zo at each frequency."""
    g, c, drive, test = matrices(p)
    gain = np.empty(len(freq), complex)
    impedance = np.empty(len(freq), complex)
    for k, f in enumerate(freq):
        y = g + 2j * math.pi * f * c
        gain[k] = np.linalg.solve(y, drive)[3]
        impedance[k] = np.linalg.solve(y, test)[3]
    return gain, impedance


def poles(p):
    """Natural frequencies of the open-loop poles in Hz, lowest first, a complex pair once."""
    g, c, _, _ = matrices(p)
    values = linalg.eigvals(g, -c)
    values = values[np.isfinite(values)]
    if np.any(values.real >= 0):
        raise FitError("the fitted op-amp has a pole in the right half-plane")
    values = values[values.imag >= 0]
    return sorted(float(v) for v in np.abs(values) / (2 * math.pi))


def two_port(first, second):
    """A and Zo at each frequency from two excitations of the same loaded op-amp.

    Each excitation gives (vi, vo, io) of the half circuit, with io the current that the op-amp
    delivers, and vo = A vi - Zo io holds in both.
    """
    vi1, vo1, io1 = first
    vi2, vo2, io2 = second
    det = -vi1 * io2 + vi2 * io1
    if np.any(np.abs(det) == 0):
        raise FitError("the two excitations are not independent at some frequency")
    gain = (-vo1 * io2 + vo2 * io1) / det
    impedance = (vi1 * vo2 - vi2 * vo1) / det
    return gain, impedance


def two_port_input(first, second):
    """Input admittance Yin and reverse admittance Yr from two excitations, iin = Yin vi + Yr vo."""
    vi1, vo1, ii1 = first
    vi2, vo2, ii2 = second
    det = vi1 * vo2 - vi2 * vo1
    if np.any(np.abs(det) == 0):
        raise FitError("the two excitations are not independent at some frequency")
    return (ii1 * vo2 - ii2 * vo1) / det, (vi1 * ii2 - vi2 * ii1) / det


def first_guess(freq, gain, impedance, held):
    """Starting values read off the measured curves."""
    low = np.argmin(freq)
    mid = np.argmin(np.abs(freq - 20e6))
    dc_gain = abs(gain[low])
    gm2 = 1 / abs(impedance[mid])
    g2 = max(1 / abs(impedance[low]), gm2 * 1e-3)
    gm1 = abs(gain[mid]) * 2 * math.pi * freq[mid] * held["cc"]
    g1 = max(gm1 * gm2 / (g2 * dc_gain), 1e-9)
    guess = dict(held, gm1=gm1, g1=g1, c1=0.3e-12, gm2=gm2, g2=g2, c2=1e-12, c3=POLE_CONDUCTANCE / (2 * math.pi * 3e9))
    return guess


def fit(freq, gain, impedance, held, fmax=1e9):
    """Fitted small-signal parameters from measured A and Zo.

    The error is taken on log A and log Zo, so that magnitude (dB) and phase count alike at every
    frequency, up to fmax.
    """
    freq = np.asarray(freq, float)
    keep = freq <= fmax
    if keep.sum() < len(FITTED):
        raise FitError(f"{keep.sum()} points at or below {fmax:g} Hz, fewer than the {len(FITTED)} parameters")
    freq, gain, impedance = freq[keep], np.asarray(gain)[keep], np.asarray(impedance)[keep]
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(impedance))):
        raise FitError("the measured gain or output impedance holds nan or inf")
    if np.any(gain == 0) or np.any(impedance == 0):
        raise FitError("the measured gain or output impedance is zero at some frequency")
    held = dict(held, g3=POLE_CONDUCTANCE)
    guess = first_guess(freq, gain, impedance, held)

    def unpack(x):
        return dict(held, **{name: math.exp(value) for name, value in zip(FITTED, x)})

    def residual(x):
        model_gain, model_impedance = responses(unpack(x), freq)
        parts = [np.log(model_gain / gain), np.log(model_impedance / impedance)]
        return np.concatenate([np.concatenate([part.real, np.angle(np.exp(1j * part.imag))]) for part in parts])

    # within three decades of the first guess, which keeps every element finite
    start = np.log([guess[name] for name in FITTED])
    span = math.log(1e3)
    result = optimize.least_squares(residual, start, bounds=(start - span, start + span), method="trf",
                                    x_scale=1.0, max_nfev=4000, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")
    params = unpack(result.x)
    error = residual(result.x)
    return params, float(np.sqrt(np.mean(error ** 2)))


def white_and_corner(freq, density):
    """White density and flicker corner of S(f) = white (1 + corner / f), by least squares on S f."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise FitError("the input-referred noise density is not positive at every frequency")
    # S f = white f + white corner is a straight line in f
    design = np.vstack([freq, np.ones_like(freq)]).T
    weights = 1 / (density * freq)
    (white, flicker), *_ = np.linalg.lstsq(design * weights[:, None], density * freq * weights, rcond=None)
    if white <= 0:
        raise FitError("the fitted white noise density is not positive")
    return float(white), float(max(flicker, 0.0) / white)


def scaled_coefficient(trial, trial_product, target_product):
    """A coefficient that enters a product linearly, scaled from a trial run to meet a target amplitude."""
    if not (trial > 0 and trial_product > 0 and target_product >= 0):
        raise FitError(f"cannot scale the coefficient from trial {trial:g}, product {trial_product:g} to {target_product:g}")
    return trial * target_product / trial_product
