"""Layout-aware device model of the input device.

After Q. J. Gu, Z. Xu, J. Y.-C. Liu, "Physical design optimization of MOSFETs
for millimeter wave and sub-millimeter wave circuits", Section 2: Eq. (3) for
gate resistance and Eqs. (6) to (8) for the extrinsic capacitances. Lengths are
in um, capacitances in fF, coefficients in fF/um.
"""

import re
from dataclasses import dataclass

import numpy as np

from flow.spice import ToolError, pdk_root

TERMS = ("cgd", "cgs", "cds")
GATE_TERMS = ("strap", "mcon", "licon", "poly_ends", "channel", "total")
COEFFICIENTS = ("k1_cgd", "k2_cgd", "k1_cgs", "k2_cgs", "k1_cds")

# Largest rms fit error, as a fraction of the rms data, before a fit is refused.
# Eq. (8) has no term for the drain wiring over the substrate, which in our
# drawing grows with the drain count, so Cds fits only to 15 to 20%.
RESIDUAL_LIMIT = 0.3


class FitError(RuntimeError):
    pass


def drain_regions(fingers):
    return (np.asarray(fingers) + 1) // 2


def source_regions(fingers):
    return (np.asarray(fingers) + 2) // 2


def columns(term, length, finger_width, fingers):
    """Design matrix of one term: Eq. (6) for cgd, (7) for cgs, (8) for cds."""
    length = np.asarray(length, dtype=float)
    width = np.asarray(finger_width, dtype=float) * np.asarray(fingers)
    if term == "cgd":
        return np.column_stack([width, length * drain_regions(fingers)])
    if term == "cgs":
        return np.column_stack([width, length * source_regions(fingers)])
    if term == "cds":
        return np.column_stack([width])
    raise ValueError(term)


def extrinsic(coefficients, length, finger_width, fingers):
    """Extrinsic cgd, cgs, cds (fF) of one arrangement."""
    result = {}
    for term in TERMS:
        keys = [key for key in COEFFICIENTS if key.endswith(term)]
        k = np.array([coefficients[key] for key in keys])
        result[term] = float(columns(term, [length], [finger_width], [fingers])[0] @ k)
    return result


def fit(samples):
    """Least-squares K coefficients from extracted sizes.

    samples: list of dicts with length, finger_width, fingers, cgd, cgs, cds.
    A fit whose residual exceeds RESIDUAL_LIMIT, or that needs a negative
    coefficient, is refused: both mean the data does not follow the equations,
    for example drain and source terms exchanged.
    """
    from scipy.optimize import lsq_linear

    if len(samples) < 3:
        raise FitError(f"need three extracted sizes, got {len(samples)}")
    length = [s["length"] for s in samples]
    width = [s["finger_width"] for s in samples]
    fingers = [s["fingers"] for s in samples]
    if len({(round(w, 4), f) for w, f in zip(width, fingers)}) < len(samples):
        raise FitError("two samples share one arrangement")

    # The outer regions of an even finger count are sources, so the source side
    # carries more end terms and the gate bar's substrate capacitance too.
    cgd = np.array([s["cgd"] for s in samples], dtype=float)
    cgs = np.array([s["cgs"] for s in samples], dtype=float)
    if np.all(cgd > cgs):
        raise FitError("Cgd exceeds Cgs at every size: drain and source data exchanged")

    coefficients, residuals = {}, {}
    for term in TERMS:
        data = np.array([s[term] for s in samples], dtype=float)
        if not np.all(np.isfinite(data)) or np.any(data <= 0):
            raise FitError(f"{term}: extrinsic data must be finite and positive, got {data}")
        matrix = columns(term, length, width, fingers)
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise FitError(f"{term}: the sizes do not separate the terms of the equation")
        solution = lsq_linear(matrix, data, method="bvls", lsmr_tol=None).x
        free = np.linalg.lstsq(matrix, data, rcond=None)[0]
        keys = [key for key in COEFFICIENTS if key.endswith(term)]
        if np.any(free < -1e-12 * np.max(np.abs(free))):
            raise FitError(f"{term}: the free fit needs a negative coefficient {dict(zip(keys, free))}")
        error = matrix @ solution - data
        scale = np.sqrt(np.mean(data ** 2))
        relative = float(np.sqrt(np.mean(error ** 2)) / scale) if scale > 0 else float("inf")
        if not relative <= RESIDUAL_LIMIT:
            raise FitError(f"{term}: rms residual {relative:.1%} of the data exceeds {RESIDUAL_LIMIT:.0%}")
        coefficients.update(dict(zip(keys, (float(k) for k in solution))))
        residuals[term] = relative
    return coefficients, residuals


# gate resistance

# kit parameter of each resistance, from the resistor corner files
KIT_PARAMETERS = {
    "poly_sheet": "sw_rp1",
    "poly_contact": "sw_rcp1",
    "met1_sheet": "sw_sky130_fd_pr__res_generic_m1_rs",
    "mcon": "sw_rcl1",
    "li_sheet": "sw_rl1",
}


@dataclass(frozen=True)
class Resistances:
    """Kit resistances (ohm/sq or ohm per cut) from its resistor corner file."""

    poly_sheet: float
    poly_contact: float
    met1_sheet: float
    mcon: float
    corner: str
    li_sheet: float = float("nan")


def kit_resistances(corner="nom"):
    """Read the poly, licon, met1 and mcon values of parameters_res_<corner>.spice."""
    folder = "sky130A/libs.tech/combined/continuous"
    path = pdk_root() / folder / f"parameters_res_{corner}.spice"
    if not path.is_file():
        raise ToolError(f"kit resistor parameters missing: $PDK_ROOT/{folder}/{path.name}")
    text = path.read_text()
    found = {}
    for key, name in KIT_PARAMETERS.items():
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.MULTILINE)
        if match is None:
            raise ToolError(f"{name} not found in {path.name}")
        found[key] = float(match.group(1)) + float(match.group(2))
    return Resistances(corner=corner, **found)


def finger_terms(resistances, geometry):
    """Eq. (3) from each finger's channel to its contact on the bar, shared by both straps.

    l_ext runs from the diffusion edge to the contact, l_end is the poly beyond
    it, and each finger reaches the bar through one licon (K2 = 1).
    """
    from flow import device

    L, wf, fn = geometry.length, geometry.finger_width, geometry.fingers
    l_ext = device.POLY_CONTACT_FROM_DIFF
    l_end = device.POLY_ENCLOSE_LICON
    return {
        "licon": resistances.poly_contact / fn,
        "poly_ends": (l_end + l_ext) / (L * fn) * resistances.poly_sheet,
        "channel": resistances.poly_sheet * wf / (3 * L * fn),
    }


def gate_resistance(resistances, geometry):
    """Eq. (3) for the drawn gate: poly fingers joined by a bar under a met1 strap.

    The terminal is the met1 strap itself, so there is no access term. The
    strap is the metal in parallel with the poly (K1 fn), taken as a line fed
    from one end and loaded evenly, hence the third. Each finger reaches it
    through one licon and one mcon. Returns the terms in ohm.
    """
    fn = geometry.fingers
    terms = {
        "strap": resistances.met1_sheet * fn * geometry.pitch / geometry.strap_width / 3,
        "mcon": resistances.mcon / fn,
        **finger_terms(resistances, geometry),
    }
    terms["total"] = sum(terms.values())
    return terms


def li1_gate_resistance(resistances, geometry):
    """Eq. (3) for the same gate with the bar strapped in li1 alone and one mcon at its end.

    This is the drawing before the met1 strap. The li1 strap is as wide as a
    contact and carries the whole bar, so it holds most of the resistance.
    """
    from flow import device

    fn = geometry.fingers
    terms = {
        "strap": resistances.li_sheet * fn * geometry.pitch / device.CONTACT / 3,
        "mcon": resistances.mcon,
        **finger_terms(resistances, geometry),
    }
    terms["total"] = sum(terms.values())
    return terms
