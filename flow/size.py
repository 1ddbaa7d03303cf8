"""Size the input pair and its cascodes from gm/ID tables and the fitted layout model (make size)."""

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flow import device, fit, gmid, model, predict, spice

COEFFICIENTS = Path("build/fit/coefficients.json")
OUTPUT = Path("build/size")
NETLIST_NAME = "tical_pair.spice"
NETLIST = OUTPUT / NETLIST_NAME

# Budget values, all from the architecture's budget table and its input
# impedance and noise paragraphs, except where marked.
BRANCH_CURRENT = 285e-6          # per input device, tail 570 uA
GM_ID_TARGET = 16.0              # at tt
GM1_MIN_SS_HOT = 2.4e-3
PREDICTED_CORNERS = ("ss_hot", "fs_hot")
FREQUENCY = predict.FREQUENCY
NOISE_FREQUENCY = 1e6
OPAMP_NOISE_BUDGET = 5e-9        # V/rtHz, differential, thermal and flicker
ZIN_LIMIT = 200.0
MIN_FINGER_WIDTH = 0.42
MAX_FINGER_WIDTH = 5.0
FINGER_COUNTS = tuple(range(2, 41, 2))
CASCODE_LENGTH = 0.15            # the vbcn replica's length in tical_bias
CASCODE_DENSITY = 11.9           # uA/um, the vbcn replica's current density in tical_bias
VCM = 0.9
TAIL_VDS_MIN = 0.17              # tail Vdsat near 0.10 V at ss_cold, its 50 mV, and 20 mV for the replicas
GATE_POLE_MIN = 1e9              # keep the Rg Cin corner 50 times above 20 MHz
NOISE_ADMITTANCE = 1.5e-3        # S, differential: source and feedback network that refer en to the input
BOLTZMANN = 1.380649e-23
HOT = 358.15                     # K, the ss_hot corner
SHOWN_CANDIDATES = 5


@dataclass
class Arrangement:
    length: float
    finger_width: float
    fingers: int

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 4)


def arrangements(length, width):
    """Even finger counts with a finger width on grid and within the model's range."""
    found = []
    for fingers in FINGER_COUNTS:
        finger_width = device.snap(width / fingers)
        if MIN_FINGER_WIDTH <= finger_width <= MAX_FINGER_WIDTH:
            found.append(Arrangement(length, finger_width, fingers))
    return found


def width_for_gm_id(entry, target):
    density, gm_id = gmid.gm_id_curve(entry)
    order = np.argsort(gm_id)
    return BRANCH_CURRENT / float(np.interp(target, gm_id[order], density[order]))


def gate_noise(rg, temperature=HOT):
    """Differential noise voltage (V/rtHz) of the two input gates' resistance, 4kTRg each."""
    return math.sqrt(2 * 4 * BOLTZMANN * temperature * rg)


def tail_keeps_headroom(vgs_ss_cold):
    """The input device's VGS at ss_cold leaves the tail node at least TAIL_VDS_MIN above ground."""
    return VCM - vgs_ss_cold >= TAIL_VDS_MIN


def load_coefficients(path=COEFFICIENTS):
    path = Path(path)
    if not path.is_file():
        raise spice.ToolError(f"fit output missing: {path}; run make fit first")
    try:
        data = json.loads(path.read_text())
        coefficients = {key: float(data["coefficients_ff_per_um"][key]) for key in model.COEFFICIENTS}
        length = float(data["length_um"])
    except (ValueError, KeyError, TypeError) as error:
        raise spice.ToolError(f"{path}: unreadable fit output ({error})") from None
    return coefficients, length


@dataclass
class Candidate:
    arrangement: Arrangement
    bias: dict
    extrinsic: dict
    rg: float
    cin_core: float
    cin: float
    miller: float
    drawn_extrinsic: dict
    drawn_rg: float


def evaluate(arrangement, corner_tables, coefficients, resistances, cascode_gm, layout=True):
    """Operating points at every corner and the input-node capacitance at ss_hot.

    Without the layout terms the search sees no extrinsic capacitance and no Rg,
    while the drawn values are kept for the prediction of the drawn core.
    """
    entry = {name: t["input"][arrangement.length] for name, t in corner_tables.items()}
    bias = {name: gmid.bias_at_current(e, BRANCH_CURRENT, arrangement.width) for name, e in entry.items()}
    drawn = model.extrinsic(coefficients, arrangement.length, arrangement.finger_width, arrangement.fingers)
    drawn = {key: value * 1e-15 for key, value in drawn.items()}
    shape = device.geometry(arrangement.length, arrangement.finger_width, arrangement.fingers)
    drawn_rg = model.gate_resistance(resistances, shape)["total"]
    ext = drawn if layout else {key: 0.0 for key in drawn}
    rg = drawn_rg if layout else 0.0
    miller, cin_core, cin = input_capacitance(bias["ss_hot"], cascode_gm, ext)
    return Candidate(arrangement, bias, ext, rg, cin_core, cin, miller, drawn, drawn_rg)


def input_capacitance(bias, cascode_gm, extrinsic):
    """Miller factor and input-node capacitance per side, core model alone and with the extrinsic terms."""
    miller = 1 + bias.gm / cascode_gm
    cin_core = bias.cgs + bias.cgd * miller
    return miller, cin_core, cin_core + extrinsic["cgs"] + extrinsic["cgd"] * miller


def core_units(name="xin_p"):
    """How many units make core splits a device into."""
    from flow import core

    for row in core.ROWS:
        for pattern, letters in row:
            for letter, device_name in letters.items():
                if device_name == name:
                    return pattern.count(letter)
    raise spice.ToolError(f"flow.core draws no {name}")


def drawn_capacitances(arrangement, coefficients, work):
    """Extrinsic Cgd, Cgs and Cds (fF) of the pair device and of its core unit, fitted and extracted by Magic."""
    units = core_units()
    if arrangement.fingers % units:
        raise spice.ToolError(f"{arrangement.fingers} fingers do not split into the core's {units} units")
    found = {}
    for label, fingers in (("device", arrangement.fingers), ("unit", arrangement.fingers // units)):
        extracted = fit.measure(fingers, arrangement.finger_width, work)
        fitted = model.extrinsic(coefficients, arrangement.length, arrangement.finger_width, fingers)
        found[label] = {"fingers": fingers,
                        **{term: {"fitted": round(fitted[term], 3), "extracted": extracted[term]} for term in model.TERMS}}
    return found


def cascode_sizing(corner_tables, coefficients):
    """Cascode at the vbcn replica's density, with the finger count of least extrinsic load on mp."""
    width = BRANCH_CURRENT * 1e6 / CASCODE_DENSITY
    best = None
    for arrangement in arrangements(CASCODE_LENGTH, width):
        ext = model.extrinsic(coefficients, CASCODE_LENGTH, arrangement.finger_width, arrangement.fingers)
        load = ext["cgs"] + ext["cds"]
        if best is None or load < best[1] - 1e-9:
            best = (arrangement, load, ext)
    if best is None:
        raise spice.ToolError(f"no finger arrangement fits a {width:.2f} um cascode")
    arrangement, _, ext = best
    bias = {name: gmid.bias_at_current(t["cascode"][CASCODE_LENGTH], BRANCH_CURRENT, arrangement.width)
            for name, t in corner_tables.items()}
    hot = bias["ss_hot"]
    return arrangement, {"gm": hot.gm, "cgs": hot.cgs, "ext_cgs": ext["cgs"] * 1e-15, "vgs": hot.vgs, "bias": bias}


def device_line(name, nodes, arrangement):
    areas = gmid.junctions(arrangement.width, arrangement.fingers)
    text = " ".join(f"{key}={areas[key]:.4g}" for key in ("ad", "as", "pd", "ps"))
    return (f"{name} {nodes} {gmid.DEVICE} L={arrangement.length:g} W={arrangement.width:g} "
            f"nf={arrangement.fingers} {text}")


def netlist(chosen, cascode_arrangement, cascode, noise_pair, layout=True):
    a = chosen.arrangement
    hot, tt = chosen.bias["ss_hot"], chosen.bias["tt"]
    lines = [
        "* Generated by make size (flow.size); do not edit by hand.",
        "* nfet_01v8_lvt input pair with NMOS cascodes, sized from gm/ID tables and the",
        "* layout-aware model of Gu, Xu and Liu, \"Physical design optimization of MOSFETs for",
        "* millimeter wave and sub-millimeter wave circuits\", Section 2, Eqs. (3) and (6) to (8).",
        ".subckt tical_pair inp inn dp dn tail vbcn vss",
        "",
        f"* input: gm/ID {tt.gm_id:.1f} at tt, gm {tt.gm * 1e3:.2f} mS at tt and {hot.gm * 1e3:.2f} mS at ss_hot "
        f"(at least {GM1_MIN_SS_HOT * 1e3:.1f}), {BRANCH_CURRENT * 1e6:.0f} uA",
        f"* L {a.length:g} um keeps the pair noise at {noise_pair * 1e9:.2f} nV/rtHz at 1 MHz, ss_hot, "
        f"and VGS at ss_cold at {chosen.bias['ss_cold'].vgs:.3f} V, so the tail keeps {VCM - chosen.bias['ss_cold'].vgs:.2f} V",
        f"* {a.fingers} fingers of {a.finger_width:g} um give the least input capacitance "
        + (f"({chosen.cin * 1e15:.0f} fF with layout, Rg {chosen.rg:.0f} ohm)" if layout else
           f"({chosen.cin * 1e15:.0f} fF, core model alone, extrinsic terms and Rg set to zero)"),
        device_line("xin_p", "mp inp tail vss", a),
        device_line("xin_n", "mn inn tail vss", a),
        "",
        f"* cascode: L {cascode_arrangement.length:g} um at {CASCODE_DENSITY:g} uA/um like the vbcn replica, "
        f"gm {cascode['gm'] * 1e3:.2f} mS at ss_hot, {cascode_arrangement.fingers} fingers for the least load on mp",
        device_line("xcas_p", "dp vbcn mp vss", cascode_arrangement),
        device_line("xcas_n", "dn vbcn mn vss", cascode_arrangement),
        ".ends tical_pair",
    ]
    return "\n".join(lines) + "\n"


def arguments():
    parser = argparse.ArgumentParser(description="Size the input pair and its cascodes (make size).")
    parser.add_argument("--layout", choices=("on", "off"), default="on",
                        help="off runs the same search with the fitted extrinsic terms and Rg set to zero")
    parser.add_argument("--out", default=str(OUTPUT))
    return parser.parse_args()


def print_candidates(title, ranked):
    print(title)
    print(f"{'L um':>5} {'fingers':>7} {'wf um':>6} {'Cin fF':>7} {'Rg ohm':>7} {'drawn Rg':>8}")
    for candidate in ranked[:SHOWN_CANDIDATES]:
        a = candidate.arrangement
        print(f"{a.length:>5g} {a.fingers:>7} {a.finger_width:>6g} {candidate.cin * 1e15:>7.1f} "
              f"{candidate.rg:>7.1f} {candidate.drawn_rg:>8.1f}")


def main():
    options = arguments()
    layout = options.layout == "on"
    output = Path(options.out)
    start = time.monotonic()
    spice.require_tool("ngspice")
    spice.pdk_root()
    coefficients, fit_length = load_coefficients()
    resistances = model.kit_resistances("high")
    corner_list = gmid.corners()
    names = [corner.name for corner in corner_list]
    for needed in ("tt", "ss_hot", "ss_cold"):
        if needed not in names:
            raise spice.ToolError(f"{gmid.LIMITS} has no corner {needed}")
    work = output / "work"
    tables = gmid.tables(corner_list, work)
    by_name = {corner.name: corner for corner in corner_list}

    # width at gm/ID 16 for each length, then noise at ss_hot and tt
    widths = {length: width_for_gm_id(tables["tt"]["input"][length], GM_ID_TARGET) for length in gmid.LENGTHS}
    probes = []
    for length in gmid.LENGTHS:
        width = device.snap(widths[length])
        probes.append((length, width, 4))
    noise = {}
    for name in ("tt", "ss_hot"):
        biased = [(length, width, fingers,
                   gmid.bias_at_current(tables[name]["input"][length], BRANCH_CURRENT, width).vgs)
                  for length, width, fingers in probes]
        for (length, _, _, _), en in zip(biased, gmid.input_noise(by_name[name], biased, NOISE_FREQUENCY, work)):
            noise.setdefault(length, {})[name] = en
    pair_budget = OPAMP_NOISE_BUDGET

    print(f"Input device at {BRANCH_CURRENT * 1e6:.0f} uA, width for gm/ID {GM_ID_TARGET:g} at tt")
    print(f"{'L um':>5} {'W um':>6} {'gm tt':>6} {'gm ss_hot':>9} {'en pair tt':>10} {'en pair ss_hot':>14} "
          f"{'VGS ss_cold':>11}  (mS, nV/rtHz, V)")
    cascode_probe_gm = None
    candidates = []
    for length, width, _ in probes:
        gm_tt = gmid.bias_at_current(tables["tt"]["input"][length], BRANCH_CURRENT, width).gm
        gm_hot = gmid.bias_at_current(tables["ss_hot"]["input"][length], BRANCH_CURRENT, width).gm
        vgs_cold = gmid.bias_at_current(tables["ss_cold"]["input"][length], BRANCH_CURRENT, width).vgs
        pair = {name: math.sqrt(2) * noise[length][name] for name in noise[length]}
        ok = (gm_hot >= GM1_MIN_SS_HOT and max(pair.values()) <= pair_budget
              and tail_keeps_headroom(vgs_cold))
        print(f"{length:>5g} {width:>6g} {gm_tt * 1e3:>6.2f} {gm_hot * 1e3:>9.2f} {pair['tt'] * 1e9:>10.2f} "
              f"{pair['ss_hot'] * 1e9:>14.2f} {vgs_cold:>11.3f}  {'ok' if ok else 'fails'}")
        if ok:
            candidates.append((length, width, pair["ss_hot"]))
    if not candidates:
        raise spice.ToolError(f"no length meets gm1 at ss_hot, the pair noise budget of "
                              f"{pair_budget * 1e9:.2f} nV/rtHz and the tail's {TAIL_VDS_MIN:g} V at ss_cold")

    # finger arrangement with the least input capacitance
    cascode_arrangement, cascode = cascode_sizing(tables, coefficients)
    passing = []
    for length, width, pair_noise in candidates:
        for arrangement in arrangements(length, width):
            candidate = evaluate(arrangement, tables, coefficients, resistances, cascode["gm"], layout)
            if candidate.rg * candidate.cin * 2 * math.pi * GATE_POLE_MIN > 1:
                continue
            # ngspice's .noise leaves Rg out, so the sizing holds its 4kTRg inside the budget
            if math.hypot(pair_noise, gate_noise(candidate.rg)) > OPAMP_NOISE_BUDGET:
                continue
            passing.append((candidate, pair_noise))
    if not passing:
        raise spice.ToolError("no finger arrangement keeps the gate pole above 1 GHz and Rg inside the noise budget")

    # a stable sort keeps the fewest fingers first among equal Cin, as the layout terms would
    passing.sort(key=lambda item: round(item[0].cin * 1e18))
    chosen, pair_noise = passing[0]
    a = chosen.arrangement
    if abs(a.length - fit_length) > 1e-9:
        raise spice.ToolError(f"the pair's L {a.length:g} um differs from the fit length {fit_length:g} um; run make fit at it")

    print()
    print_candidates(f"Least input capacitance, layout terms {options.layout} (Cin per side at ss_hot; "
                     "Rg as searched and as drawn, Eq. (3)):", [candidate for candidate, _ in passing])

    # the li1 strap of the earlier drawing, at the chosen arrangement
    shape = device.geometry(a.length, a.finger_width, a.fingers)
    li1_rg = model.li1_gate_resistance(resistances, shape)["total"]
    li1_noise = math.hypot(pair_noise, gate_noise(li1_rg))
    li1_pole = 1 / (2 * math.pi * li1_rg * chosen.cin)
    print(f"with the gate bar strapped in li1 alone: Rg {li1_rg:.0f} ohm, pair and Rg noise {li1_noise * 1e9:.2f} "
          f"nV/rtHz (budget {OPAMP_NOISE_BUDGET * 1e9:g}), gate pole {li1_pole / 1e9:.2f} GHz; "
          + ("refused by the Rg terms" if li1_noise > OPAMP_NOISE_BUDGET or li1_pole < GATE_POLE_MIN
             else "accepted") + ("" if layout else ", and a search without Rg cannot tell it from the met1 strap"))

    print()
    print(f"input pair: L {a.length:g} um, {a.fingers} x {a.finger_width:g} um (W {a.width:g} um); "
          f"cascode: L {cascode_arrangement.length:g} um, {cascode_arrangement.fingers} x "
          f"{cascode_arrangement.finger_width:g} um (W {cascode_arrangement.width:g} um)")
    print(f"{'corner':>8} {'gm1 mS':>7} {'gm/ID':>6} {'VGS V':>6} {'cas VGS V':>9}")
    for name in names:
        b = chosen.bias[name]
        print(f"{name:>8} {b.gm * 1e3:>7.2f} {b.gm_id:>6.1f} {b.vgs:>6.3f} {cascode['bias'][name].vgs:>9.3f}")
    ext = chosen.drawn_extrinsic
    print(f"extrinsic (fF): Cgd {ext['cgd'] * 1e15:.2f}, Cgs {ext['cgs'] * 1e15:.2f}, Cds {ext['cds'] * 1e15:.2f}; "
          f"Rg {chosen.drawn_rg:.0f} ohm (Eq. (3), res high)")
    rg_noise = gate_noise(chosen.drawn_rg)
    left = math.sqrt(max(0.0, OPAMP_NOISE_BUDGET ** 2 - pair_noise ** 2 - rg_noise ** 2))
    print(f"pair noise {pair_noise * 1e9:.2f} nV/rtHz and Rg noise {rg_noise * 1e9:.2f} nV/rtHz (4kTRg, both gates) "
          f"at 1 MHz, ss_hot; {left * 1e9:.2f} nV/rtHz of the {OPAMP_NOISE_BUDGET * 1e9:g} nV/rtHz budget is left "
          "for loads and CMFB sinks")
    print(f"Rg is in no simulated netlist: it adds about {rg_noise * NOISE_ADMITTANCE * 1e12:.2f} pA/rtHz in "
          "quadrature to the input noise current that .noise gives")
    _, _, drawn_cin = input_capacitance(chosen.bias["ss_hot"], cascode["gm"], ext)
    print(f"Cin per side at ss_hot: {chosen.cin_core * 1e15:.1f} fF core model, {drawn_cin * 1e15:.1f} fF with layout "
          f"(Miller factor {chosen.miller:.2f})")

    drawn = drawn_capacitances(a, coefficients, work)
    print()
    print(f"Extrinsic capacitance of the drawn pair device (fF), fitted against Magic's extraction, "
          f"L {a.length:g} um, {a.finger_width:g} um fingers:")
    print(f"{'':>8} {'fingers':>7}" + "".join(f" {term + ' fit':>8} {term + ' ext':>8}" for term in model.TERMS))
    for label, values in drawn.items():
        print(f"{label:>8} {values['fingers']:>7}"
              + "".join(f" {values[term]['fitted']:>8.2f} {values[term]['extracted']:>8.2f}" for term in model.TERMS))

    output.mkdir(parents=True, exist_ok=True)
    pair_netlist = output / NETLIST_NAME
    pair_netlist.write_text(netlist(chosen, cascode_arrangement, cascode, pair_noise, layout))

    # Zin of the half circuit with this pair, on the schematic and as drawn
    terms = {"rg": chosen.drawn_rg, "extrinsic": chosen.drawn_extrinsic}
    predicted = {corner: predict.predict(by_name[corner], pair_netlist, terms, work / "halfcircuit")
                 for corner in PREDICTED_CORNERS}
    print()
    print(f"Zin at {FREQUENCY / 1e6:g} MHz from the half circuit (ohm; schematic operating point of the cells with "
          "this pair, kit passives at the corner):")
    print(f"{'corner':>8} {'gm2 mS':>7} {'schematic':>9} {'devices':>8} {'drawn':>8} {'layout loss':>11}  wiring from")
    for corner, values in predicted.items():
        print(f"{corner:>8} {values['gm2_ms']:>7.2f} {values['schematic']:>9.1f} {values['device']:>8.1f} "
              f"{values['drawn']:>8.1f} {values['drawn'] - values['schematic']:>11.2f}  {values['wiring_from']}")
    print(f"'devices' adds the fitted extrinsic capacitance and Rg of the pair alone; limit {ZIN_LIMIT:g} ohm")

    (output / "prediction.json").write_text(json.dumps({
        "generator": "make size (flow.size)", "frequency_hz": FREQUENCY, "layout_terms": options.layout,
        "zin_ohm": {corner: {"core": round(values["schematic"], 2), "device": round(values["device"], 2),
                             "drawn": round(values["drawn"], 2), "wiring_from": values["wiring_from"],
                             "gm2_ms": values["gm2_ms"]}
                    for corner, values in predicted.items()},
        "extrinsic_ff": {key: round(value * 1e15, 3) for key, value in chosen.drawn_extrinsic.items()},
        "arrangement": {"length": a.length, "finger_width": a.finger_width, "fingers": a.fingers},
        "rg_ohm": round(chosen.drawn_rg, 2),
        "li1_rg_ohm": round(li1_rg, 2),
        "candidates": [{"length": c.arrangement.length, "fingers": c.arrangement.fingers,
                        "finger_width": c.arrangement.finger_width, "cin_ff": round(c.cin * 1e15, 2),
                        "rg_ohm": round(c.rg, 2), "drawn_rg_ohm": round(c.drawn_rg, 2)}
                       for c, _ in passing[:SHOWN_CANDIDATES]],
        "gm1_ms": {name: round(chosen.bias[name].gm * 1e3, 3) for name in names},
        "drawn_ff": drawn,
    }, indent=2) + "\n")
    print(f"wrote {pair_netlist} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.ToolError, model.FitError, predict.PredictionError, ValueError) as error:
        print(f"flow.size: {error}", file=sys.stderr)
        sys.exit(1)
