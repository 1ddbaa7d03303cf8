"""Input impedance at 20 MHz from the op-amp's differential half circuit, with and without the layout terms."""

import argparse
import cmath
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from flow import core, gmid, merge, spice

FREQUENCY = 20e6
CELLS = Path("cells")
EXTRACTED = Path("build/extracted/tical_core_merged.spice")
# the stage-1 current and the bias come from the schematic operating point of the whole TIA
TOP_CELLS = ("tical", "tical_core", "tical_ota", "tical_cmfb", "tical_bias", "tical_feedback", "tical_gain",
             "tical_sink")
# blocks on the signal path; the decoder's outputs are static and stand as AC grounds
SIGNAL_CELLS = ("tical_core", "tical_feedback", "tical_sink")
# the prediction is made at code 0, the full transimpedance
PINS = {"att0": "0", "att1": "0", "en": "vdd", "vdd": "vdd", "vss": "0"}
IREF = 20e-6
VCM = 0.9
NEXT_STAGE = 1e-12

# half-circuit node of each p-side net; the n-side net carries the same signal negated. l1 to l3 join
# each leg's resistors to its switch, b is the code-3 sink's switched source, and ccs joins the Miller
# capacitance of codes 2 and 3 to its switch.
SIDES = {"inp": "inn", "mp": "mn", "dp": "dn", "zp": "zn", "outp": "outn", "kp": "kn",
         "l1p": "l1n", "l2p": "l2n", "l3p": "l3n", "bp": "bn", "ccsp": "ccsn"}
NODES = {"inp": "g", "mp": "m", "dp": "d", "zp": "z", "outp": "o", "kp": "k",
         "l1p": "l1", "l2p": "l2", "l3p": "l3", "bp": "b", "ccsp": "cs"}
PAIR = ("xin_p", "xin_n")
GATE = "gi"

# wiring of the drawn core when no extraction is at hand (F, each net's total from
# Magic's extraction of the core as committed, taken to ground), so that make size
# on a clean tree still predicts a drawn figure
WIRING_ESTIMATE = {"inp": 42e-15, "mp": 31e-15, "dp": 217e-15, "zp": 78e-15, "outp": 278e-15, "kp": 34e-15}

MOS_QUANTITIES = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "capbd", "capbs")
FORWARD, REVERSE = "f", "r"


class PredictionError(RuntimeError):
    pass


# half-circuit solver

def terminal(net, rename=None):
    """(node, sign) of a net in the differential half circuit, or None for an AC ground."""
    local = net.rsplit(".", 1)[-1].rsplit("_", 1)[-1] if net not in NODES and net not in SIDES.values() else net
    if rename and local in rename:
        return rename[local], 1
    if local in NODES:
        return NODES[local], 1
    for positive, negative in SIDES.items():
        if local == negative:
            if rename and positive in rename:
                return rename[positive], -1
            return NODES[positive], -1
    return None


@dataclass
class HalfCircuit:
    """Node equations of the p side; the n side is its mirror, so n-side terminals enter only as -v."""

    admittances: list = field(default_factory=list)
    sources: list = field(default_factory=list)

    def admittance(self, a, b, value):
        self.admittances.append((a, b, value))

    def transconductance(self, drain, source, gate_plus, gate_minus, value):
        """Current value * (v(gate_plus) - v(gate_minus)) from drain through the element to source."""
        self.sources.append((drain, source, gate_plus, gate_minus, value))

    def nodes(self):
        found = []
        for items in (self.admittances, self.sources):
            for item in items:
                for end in item[:-1]:
                    if end is not None and end[1] == 1 and end[0] not in found:
                        found.append(end[0])
        return found

    def solve(self, inject="g"):
        """Node voltages of the p side for 1 A into inject."""
        nodes = self.nodes()
        if inject not in nodes:
            raise PredictionError(f"the half circuit has no node {inject}")
        index = {node: k for k, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

        def leave(row_end, coefficient, column_end):
            # coefficient * v(column_end) leaves the node of row_end
            if row_end is None or row_end[1] != 1 or column_end is None:
                return
            matrix[index[row_end[0]], index[column_end[0]]] += coefficient * column_end[1]

        for a, b, value in self.admittances:
            for near, far in ((a, b), (b, a)):
                leave(near, value, near)
                leave(near, -value, far)
        for drain, source, plus, minus, value in self.sources:
            for end, sign in ((drain, 1), (source, -1)):
                leave(end, sign * value, plus)
                leave(end, -sign * value, minus)
        current = np.zeros(len(nodes), dtype=complex)
        current[index[inject]] = 1.0
        if abs(np.linalg.det(matrix)) == 0:
            raise PredictionError("the half circuit is singular; a node has no path to ground")
        return dict(zip(nodes, np.linalg.solve(matrix, current)))


def input_impedance(circuit):
    """Differential Zin: the test current enters inp and leaves inn, so v(inp, inn) is twice the half circuit's."""
    return 2 * circuit.solve("g")["g"]


def add_mosfet(circuit, nets, values, s):
    """Small-signal MOSFET: gm, gds, gmbs and its gate and junction capacitances."""
    drain, gate, source, body = (nets[key] for key in ("drain", "gate", "source", "body"))
    circuit.transconductance(drain, source, gate, source, values["gm"])
    circuit.transconductance(drain, source, drain, source, values["gds"])
    circuit.transconductance(drain, source, body, source, values["gmbs"])
    gate_source, gate_drain = -values["cgs"], -values["cgd"]
    gate_body = max(0.0, values["cgg"] - gate_source - gate_drain)
    for a, b, value in ((gate, source, gate_source), (gate, drain, gate_drain), (gate, body, gate_body),
                        (drain, body, values["capbd"]), (source, body, values["capbs"])):
        circuit.admittance(a, b, s * value)


# schematic: instances with their paths, ngspice op and passive admittances

@dataclass
class Instance:
    path: str
    name: str
    model: str
    nets: dict
    params: dict
    value: float = 0.0


def walk(subcircuits, name, path, mapping, found):
    for instance, nodes, model, params in subcircuits[name][1]:
        nets = [mapping.get(node, f"{path}.{node}") for node in nodes]
        if model in subcircuits:
            walk(subcircuits, model, f"{path}.{instance}", dict(zip(subcircuits[model][0], nets)), found)
            continue
        here = f"{path}.{instance}"
        kind = instance[0].lower()
        if "fet" in model:
            found.append(Instance(here, instance, model, dict(zip(("drain", "gate", "source", "body"), nets)), params))
        elif "cap_mim" in model:
            found.append(Instance(here, instance, model, dict(zip(("top", "bottom"), nets)), params))
        elif "res_" in model:
            found.append(Instance(here, instance, model, dict(zip(("upper", "lower", "body"), nets)), params))
        elif kind in "cr" and len(nets) == 2:
            # a plain element reads as nodes and a value
            found.append(Instance(here, instance, kind, dict(zip(("upper", "lower"), nets)), params,
                                  spice_number(model)))
        else:
            raise PredictionError(f"{here}: no small-signal form for {model}")


def spice_number(text):
    match = merge.NUMBER.fullmatch(text)
    if not match:
        raise PredictionError(f"cannot read the value '{text}'")
    return float(match[1]) * merge.SCALE[match[2].lower()]


def schematic_paths(pair):
    paths = [CELLS / f"{name}.spice" for name in TOP_CELLS]
    paths.insert(3, Path(pair))
    for path in paths:
        if not path.is_file():
            raise PredictionError(f"schematic missing: {path}")
    return paths


def instances(pair):
    """Every device of the core, the feedback networks and the code-3 sinks, under ngspice's instance paths."""
    subcircuits = core.read_subcircuits(schematic_paths(pair))
    for name in ("tical",) + SIGNAL_CELLS:
        if name not in subcircuits:
            raise PredictionError(f"no subcircuit {name} in the cells")
    ports = subcircuits["tical"][0]
    found = []
    for instance, nodes, model, _ in subcircuits["tical"][1]:
        if model in SIGNAL_CELLS:
            walk(subcircuits, model, f"xdut.{instance}", dict(zip(subcircuits[model][0], nodes)), found)
    if not any(item.name in PAIR for item in found):
        raise PredictionError(f"{pair} gives no input pair {' '.join(PAIR)}")
    return found, ports


def probe(item, quantity):
    return f"@m.{item.path}.m{item.model}[{quantity}]"


def top_instance(ports):
    """The TIA between the deck's nets, with the gain code tied low."""
    missing = [pin for pin in PINS if pin not in ports]
    if missing:
        raise PredictionError(f"tical has no port {', '.join(missing)}")
    return "xdut " + " ".join(PINS.get(port, port) for port in ports) + " tical"


def deck(corner, pair, parts, ports):
    base = spice.pdk_root() / spice.MODEL_DIRECTORY
    lines = [f"* small-signal values of the op-amp at {corner.name}",
             spice.model_header(corner.process, corner.res, corner.cap).rstrip(),
             f".include {base / 'models_resistors.spice'}", f".include {base / 'models_capacitors.spice'}"]
    lines += [f".include {path.resolve()}" for path in schematic_paths(pair)]
    lines += [f".temp {corner.temp:g}", f"vdd vdd 0 {corner.vdd:g}", f"vcm vcm 0 {VCM:g}", f"iref vdd iref {IREF:g}",
              f"cload_p outp 0 {NEXT_STAGE:g}", f"cload_n outn 0 {NEXT_STAGE:g}",
              top_instance(ports)]

    # each passive alone, driven from one end and then the other with the far end held at 0 V
    fixtures = []
    for number, item in enumerate(parts):
        if "fet" in item.model or item.model in "cr":
            continue
        body = " 0" if len(item.nets) == 3 else ""
        sized = " ".join(f"{key.upper()}={value}" for key, value in item.params.items())
        for end, (first, second) in ((FORWARD, ("pa", "pb")), (REVERSE, ("pb", "pa"))):
            tag = f"{end}{number}"
            lines += [f"vpa{tag} pa{tag} 0 dc 0 ac 1", f"vpb{tag} pb{tag} 0 0",
                      f"xpassive{tag} {first}{tag} {second}{tag}{body} {item.model} {sized}"]
        fixtures.append((item, number))
    saves = [probe(item, quantity) for item in parts if "fet" in item.model for quantity in MOS_QUANTITIES]
    control = [".control", "op"] + [f"print {name}" for name in saves]
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    control += [f"print real(i({source}{end}{number})) imag(i({source}{end}{number}))"
                for _, number in fixtures for end in (FORWARD, REVERSE) for source in ("vpa", "vpb")]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", fixtures


def operating_point(corner, pair, parts, ports, work):
    text, fixtures = deck(corner, pair, parts, ports)
    log = spice.run(text, Path(work) / corner.name, "halfcircuit")
    printed = spice.printed_values(log)
    values = {}
    for item in parts:
        if "fet" in item.model:
            try:
                values[item.path] = {quantity: printed[probe(item, quantity)] for quantity in MOS_QUANTITIES}
            except KeyError as missing:
                raise PredictionError(f"ngspice printed no {missing.args[0]} at {corner.name}") from None
    for item, number in fixtures:
        try:
            currents = {(source, end): complex(printed[f"real(i({source}{end}{number}))"],
                                               printed[f"imag(i({source}{end}{number}))"])
                        for end in (FORWARD, REVERSE) for source in ("vpa", "vpb")}
        except KeyError:
            raise PredictionError(f"ngspice printed no admittance of {item.path} at {corner.name}") from None
        values[item.path] = two_terminal(currents)
    return values


def two_terminal(currents):
    """Series admittance and each end's shunt to ground of a passive, from its two fixtures.

    currents[(source, end)] is the current through the drive (vpa) or sense (vpb) source with the
    passive driven from its first (FORWARD) or second (REVERSE) terminal; each source's current
    flows from the circuit into it.
    """
    series = currents[("vpb", FORWARD)]
    return {"series": series,
            "first": -currents[("vpa", FORWARD)] - series,
            "second": -currents[("vpa", REVERSE)] - currents[("vpb", REVERSE)]}


# layout terms

def wiring(path=EXTRACTED):
    """Wiring capacitance between nets of the extracted core (Magic's Cw lines), or None without one."""
    path = Path(path)
    if not path.is_file():
        return None
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("Cw"):
            words = line.split()
            if len(words) != 4:
                raise PredictionError(f"{path}:{number}: cannot read '{line}'")
            found.append((words[1], words[2], spice_number(words[3])))
    if not found:
        raise PredictionError(f"{path} holds no wiring capacitance")
    return found


@dataclass
class Layout:
    """Layout terms of the drawn core; all zero is the schematic."""

    rg: float = 0.0
    extrinsic: dict = field(default_factory=dict)
    wiring: list = field(default_factory=list)


def half_circuit(parts, values, layout, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    circuit = HalfCircuit()
    rename = {"inp": GATE} if layout.rg > 0 else None
    for item in parts:
        if "fet" in item.model:
            nets = {key: terminal(net, rename if item.name in PAIR and key == "gate" else None)
                    for key, net in item.nets.items()}
            add_mosfet(circuit, nets, values[item.path], s)
        else:
            ends = [terminal(net) for key, net in item.nets.items() if key != "body"]
            if item.model in "cr":
                circuit.admittance(ends[0], ends[1], s * item.value if item.model == "c" else 1 / item.value)
                continue
            passive = values[item.path]
            circuit.admittance(ends[0], ends[1], passive["series"])
            circuit.admittance(ends[0], None, passive["first"])
            circuit.admittance(ends[1], None, passive["second"])
    if layout.rg > 0:
        circuit.admittance(terminal("inp"), (GATE, 1), 1 / layout.rg)
    gate = (GATE, 1) if layout.rg > 0 else terminal("inp")
    if layout.extrinsic:
        circuit.admittance(gate, None, s * layout.extrinsic["cgs"])
        circuit.admittance(gate, terminal("mp"), s * layout.extrinsic["cgd"])
        circuit.admittance(terminal("mp"), None, s * layout.extrinsic["cds"])
    for a, b, capacitance in layout.wiring:
        circuit.admittance(terminal(a), terminal(b), s * capacitance)
    return circuit


def estimated_wiring():
    return [(net, "vss", value) for net, value in WIRING_ESTIMATE.items()]


def predict(corner, pair, layout_terms, work, extracted=EXTRACTED):
    """|Zin| at 20 MHz: schematic, device terms alone (fitted extrinsic and Rg) and drawn (with the wiring)."""
    parts, ports = instances(pair)
    values = operating_point(corner, pair, parts, ports, work)
    measured = wiring(extracted)
    lines = measured if measured is not None else estimated_wiring()
    device_terms = Layout(rg=layout_terms.get("rg", 0.0), extrinsic=layout_terms.get("extrinsic", {}))
    # the extraction's wiring already holds the pair's own extrinsic capacitance, which the fit measured
    drawn = Layout(rg=device_terms.rg, extrinsic={} if measured is not None else device_terms.extrinsic, wiring=lines)
    result = {name: abs(input_impedance(half_circuit(parts, values, layout)))
              for name, layout in (("schematic", Layout()), ("device", device_terms), ("drawn", drawn))}
    result["wiring_from"] = str(extracted) if measured is not None else "estimate"
    gm2 = [values[item.path]["gm"] for item in parts if item.name == "xdrv_p"]
    result["gm2_ms"] = round(gm2[0] * 1e3, 3) if gm2 else None
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pair", default="cells/tical_pair.spice")
    parser.add_argument("--prediction", required=True, help="prediction.json of make size, for Rg and the extrinsic terms")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--corners", default="ss_hot,fs_hot")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        sizing = json.loads(Path(arguments.prediction).read_text())
        terms = {"rg": float(sizing["rg_ohm"]),
                 "extrinsic": {key: float(value) * 1e-15 for key, value in sizing["extrinsic_ff"].items()}}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PredictionError(f"{arguments.prediction}: unreadable sizing output ({error})") from None
    by_name = {corner.name: corner for corner in gmid.corners()}
    found = {}
    for name in arguments.corners.split(","):
        if name not in by_name:
            raise PredictionError(f"no corner {name}")
        found[name] = predict(by_name[name], arguments.pair, terms, Path(arguments.out) / "work",
                              Path(arguments.extracted))
        print(f"{name}: Zin at {FREQUENCY / 1e6:g} MHz {found[name]['schematic']:.1f} ohm schematic, "
              f"{found[name]['drawn']:.1f} ohm drawn (wiring from {found[name]['wiring_from']})")
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "zin.json").write_text(json.dumps(found, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PredictionError, spice.ToolError) as error:
        print(f"flow.predict: {error}", file=sys.stderr)
        sys.exit(1)
