"""Fit the extrinsic capacitance coefficients of the input device (make fit)."""

import json
import math
import sys
import time
from pathlib import Path

from flow import device, model, spice
from flow.extract import ExtractionError, check_device, extract, read_extraction

OUTPUT = Path("build/fit")

# Input device length, fit sizes (fingers, finger width um) and bias. LENGTH is
# the length that flow.size picks, and size prints a note if the two part.
# The sizes spread total width against drain count around the pair, but never
# take the pair's own arrangement, which is kept for an unseen comparison.
LENGTH = 0.5
SIZES = ((4, 4.0), (8, 1.0), (12, 5.5), (24, 2.0))
BIAS = {"gate": 0.9, "source": 0.32, "drain": 0.52, "body": 0.0}
FREQUENCY = 1e6
TERMINALS = ("drain", "gate", "source", "body")


def copy_lines(extraction, prefix, with_capacitors):
    lines = []
    for item in extraction.devices:
        nodes = " ".join(prefix + node for node in item.nodes)
        params = " ".join(f"{key}={item.params[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w", "l") if key in item.params)
        lines.append(f"{item.name[0]}{prefix}{item.name[1:]} {nodes} {item.model} {params}")
    if with_capacitors:
        for name, first, second, farads in extraction.capacitors:
            lines.append(f"{name[0]}{prefix}{name[1:]} {prefix}{first} {prefix}{second} {farads:.6g}")
    return lines


def two_port_deck(extraction):
    """Extracted and bare copies side by side, gate and drain excited in turn."""
    for _, first, second, _ in extraction.capacitors:
        for node in (first, second):
            if node not in TERMINALS:
                raise ExtractionError(f"{extraction.path}: unlabelled net {node} in the extraction")

    lines = [f"* two-port capacitance of {extraction.path.name}", spice.model_header("tt", "nom", "nom")]
    for prefix, parasitics in (("e_", True), ("b_", False)):
        lines += copy_lines(extraction, prefix, parasitics)
        lines.append(f"v{prefix}g {prefix}gate 0 dc {BIAS['gate']} ac 1")
        lines.append(f"v{prefix}d {prefix}drain 0 dc {BIAS['drain']} ac 0")
        lines.append(f"v{prefix}s {prefix}source 0 dc {BIAS['source']}")
        lines.append(f"v{prefix}b {prefix}body 0 dc {BIAS['body']}")

    omega = f"(2*pi*{FREQUENCY:g})"
    control = [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for prefix in ("e_", "b_"):
        control.append(f"let {prefix}gg = imag(-i(v{prefix}g))/{omega}")
    for prefix in ("e_", "b_"):
        control += [f"print {prefix}gg", f"alter v{prefix}g acmag=0", f"alter v{prefix}d acmag=1"]
    control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for prefix in ("e_", "b_"):
        control.append(f"let {prefix}gd = imag(-i(v{prefix}g))/{omega}")
        control.append(f"let {prefix}dd = imag(-i(v{prefix}d))/{omega}")
        control.append(f"print {prefix}gd {prefix}dd")
    control.append(".endc")
    return "\n".join(lines + control + [".end"]) + "\n"


def capacitances(values, prefix):
    """Cgd, Cgs, Cds (fF) from the two-port Y parameters, source and body at ac ground."""
    try:
        gg, gd, dd = (values[prefix + key] for key in ("gg", "gd", "dd"))
    except KeyError as missing:
        raise spice.ToolError(f"ngspice printed no {missing.args[0]}") from None
    return {"cgd": -gd * 1e15, "cgs": (gg + gd) * 1e15, "cds": (dd + gd) * 1e15}


def measure(fingers, finger_width, work):
    name = f"fit_nf{fingers}_w{finger_width:g}".replace(".", "p")
    cell = device.draw_nfet(LENGTH, finger_width, fingers, name=name)
    gds = work / f"{name}.gds"
    device.write_gds(cell, gds)
    netlist, drc_count = extract(gds, name, work)
    if drc_count:
        raise ExtractionError(f"{name}: Magic finds {drc_count} DRC errors in the drawn device")
    extraction = read_extraction(netlist)
    check_device(extraction, LENGTH, finger_width, fingers)
    values = spice.printed_values(spice.run(two_port_deck(extraction), work, name))
    extracted, bare = capacitances(values, "e_"), capacitances(values, "b_")
    sample = {"length": LENGTH, "finger_width": finger_width, "fingers": fingers}
    for term in model.TERMS:
        sample[term] = round(extracted[term] - bare[term], 4)
        sample[term + "_bare"] = round(bare[term], 4)
    return sample


def main():
    start = time.monotonic()
    spice.require_tool("magic")
    spice.require_tool("ngspice")
    spice.pdk_root()
    work = OUTPUT / "work"
    work.mkdir(parents=True, exist_ok=True)

    samples = [measure(fingers, width, work) for fingers, width in SIZES]
    coefficients, residuals = model.fit(samples)
    resistances = model.kit_resistances("nom")
    resistances_high = model.kit_resistances("high")

    print(f"Extrinsic capacitance of nfet_01v8_lvt, L = {LENGTH} um, at {FREQUENCY / 1e6:g} MHz (fF)")
    print(f"{'fn':>3} {'wf um':>6} {'W um':>6} {'Cgd':>7} {'fit':>7} {'Cgs':>7} {'fit':>7} {'Cds':>7} {'fit':>7} {'Rg nom':>7}")
    rows = []
    for sample in samples:
        predicted = model.extrinsic(coefficients, LENGTH, sample["finger_width"], sample["fingers"])
        shape = device.geometry(LENGTH, sample["finger_width"], sample["fingers"])
        rg = model.gate_resistance(resistances, shape)["total"]
        print(f"{sample['fingers']:>3} {sample['finger_width']:>6g} {shape.width:>6g}"
              + "".join(f" {sample[t]:>7.3f} {predicted[t]:>7.3f}" for t in model.TERMS) + f" {rg:>7.1f}")
        rows.append({**sample, "fit": {t: round(predicted[t], 4) for t in model.TERMS}, "rg_ohm": round(rg, 2)})
    print("rms residual: " + ", ".join(f"{t} {residuals[t]:.2%}" for t in model.TERMS))
    print("K (fF/um): " + ", ".join(f"{k} {coefficients[k]:.4g}" for k in model.COEFFICIENTS))

    print("Gate resistance, Eq. (3), at res high (ohm)")
    print(f"{'fn':>3} {'wf um':>6}" + "".join(f" {key:>9}" for key in model.GATE_TERMS))
    for sample in samples:
        shape = device.geometry(LENGTH, sample["finger_width"], sample["fingers"])
        terms = model.gate_resistance(resistances_high, shape)
        print(f"{sample['fingers']:>3} {sample['finger_width']:>6g}" + "".join(f" {terms[key]:>9.2f}" for key in model.GATE_TERMS))

    result = {
        "generator": "make fit (flow.fit)",
        "device": "sky130_fd_pr__nfet_01v8_lvt",
        "length_um": LENGTH,
        "frequency_hz": FREQUENCY,
        "bias_v": BIAS,
        "coefficients_ff_per_um": {k: round(v, 6) for k, v in coefficients.items()},
        "residual": {t: round(r, 5) for t, r in residuals.items()},
        "samples": rows,
        "resistances": {"poly_sheet": resistances.poly_sheet, "poly_contact": resistances.poly_contact,
                        "met1_sheet": resistances.met1_sheet, "mcon": resistances.mcon, "corner": "nom"},
    }
    (OUTPUT / "coefficients.json").write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    print(f"wrote {OUTPUT / 'coefficients.json'} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.ToolError, ExtractionError, model.FitError) as error:
        print(f"flow.fit: {error}", file=sys.stderr)
        sys.exit(1)
