"""Row-and-channel layout engine, and the floorplan of tical_core, the op-amp and its CMFB (make core).

Every terminal of a row reaches a met2 track in the channel above or below it, and nets that span
channels, and the ports, climb met3 trunks at the sides."""

import argparse
import math
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from flow import device, passives
from flow.spice import ToolError

NARROW = 0.4


@dataclass
class Floorplan:
    """One cell for the engine.

    rows run from the bottom up, each a list of groups of (pattern, letters). A letter is one unit of the
    device it names, and a device is split into as many equal units as it has letters. "D" is a dummy
    drawn like the group's first unit, with every terminal on vss. A device may take letters in several
    rows. mirrored names the devices drawn mirrored left to right, flipped the rows (by index) drawn upside
    down. left and right give the trunk columns from the rows outward, width the metal of wide tracks and
    trunks, stub_width that of their stubs.
    """

    top: str
    schematic: tuple
    rows: tuple
    ports: tuple
    left: tuple
    right: tuple
    mirrored: frozenset = frozenset()
    flipped: frozenset = frozenset()
    width: dict = field(default_factory=dict)
    stub_width: dict = field(default_factory=dict)
    target: str = "core"

    @property
    def work(self):
        return Path("build") / self.target

    def track_width(self, net):
        return self.width.get(net, NARROW)


# tical_core
SCHEMATIC = ("cells/tical_core.spice", "cells/tical_ota.spice", "cells/tical_pair.spice", "cells/tical_cmfb.spice")
GDS = Path("build/gds/tical_core.gds")
PLOT = Path("doc/tical_core.png")

ROWS = (
    (("ABABAB", {"A": "xsrc_p", "B": "xsrc_n"}),),
    (("ABABABAB", {"A": "xsink_p", "B": "xsink_n"}), ("ABABABAB", {"A": "xsink_cas_p", "B": "xsink_cas_n"}),
     ("TTT", {"T": "xtail"})),
    (("DABBAABBAD", {"A": "xin_p", "B": "xin_n"}),),
    (("DABBAD", {"A": "xcas_p", "B": "xcas_n"}),),
    (("ABABAB", {"A": "xtail_a", "B": "xtail_b"}),
     ("DPQNMMNQPD", {"P": "xsense_p", "Q": "xref_p", "N": "xsense_n", "M": "xref_n"}),
     ("FFFF", {"F": "xfixed"}), ("CC", {"C": "xfixed_cas"}), ("X", {"X": "xdiode"})),
    (("ABABABABABABABABABABABAB", {"A": "xload_p", "B": "xload_n"}),),
    (("ABABABABABAB", {"A": "xdrv_p", "B": "xdrv_n"}),),
    (("ab", {"a": "xsense_load_dc", "b": "xsense_load_d"}), ("cd", {"c": "xmirror_d", "d": "xmirror_dc"}),
     ("OPOP", {"O": "xmirror_o", "P": "xmirror_oc"})),
    (("LCRAarcl", {"L": "xlead_p", "C": "xcc_p", "R": "xrz_p", "A": "xavg_p", "a": "xavg_n", "r": "xrz_n",
                   "c": "xcc_n", "l": "xlead_n"}),),
    (("Nn", {"N": "xccsn_p", "n": "xccsn_n"}),),
    (("CSsc", {"C": "xccs_p", "S": "xccsw_p", "s": "xccsw_n", "c": "xccs_n"}),),
)

CORE = Floorplan(
    top="tical_core",
    schematic=SCHEMATIC,
    rows=ROWS,
    ports=("inp", "inn", "outp", "outn", "vcm", "cmo", "cmc", "vbn", "vbcn", "vbp", "vbn2", "cc", "cc_b", "vdd", "vss"),
    # cmo and cmc are neighbours because the CM loop is broken between them
    left=("vss", "vdd", "inp", "mp", "dp", "kp", "zp", "outp", "sa", "vc", "md", "mo", "vcm", "cmo", "cmc", "vbn",
          "vbcn", "ocm", "ccsp", "cc_b", "cc"),
    right=("vss", "vdd", "inn", "mn", "dn", "kn", "zn", "outn", "sb", "vs", "sd", "cf", "vbp", "vbn2", "ccsn"),
    # right-hand passives are mirrored, so that both sides are alike about the centre line
    mirrored=frozenset({"xrz_n", "xcc_n", "xlead_n", "xavg_n", "xccs_n", "xccsw_n", "xccsn_n"}),
    # about 1 um of metal per mA
    width={"vdd": 2.0, "vss": 2.0, "outp": 1.6, "outn": 1.6, "tail": 0.8},
    stub_width={"vdd": 0.6, "vss": 0.6, "outp": 0.6, "outn": 0.6},
)

UNIT_GAP = 1.2
GROUP_GAP = 3.0
CHANNEL_MARGIN = 1.3
TRACK_SPACE = 0.4
TRUNK_SPACE = 0.5
TRUNK_MARGIN = 3.0
STEP = 0.05

# layers and cuts
LI, MET1, MET2, MET3, MET4 = (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)
NWELL = (64, 20)
METALS = (LI, MET1, MET2, MET3, MET4)
SPACE = {MET1: 0.17, MET2: 0.17, MET3: 0.32, MET4: 0.32, (67, 44): 0.19, (68, 44): 0.17, (69, 44): 0.2, (70, 44): 0.2}
# a MIM's bottom plate keeps 1.2 um from other met3
PLATE_MARGIN = 0.9
# Magic's MIM generator stops at 30 um a side
MIM_MAX = 30.0
# cut layer, size, space, enclosure by the metal below and above
CUTS = {
    LI: ((67, 44), 0.17, 0.19, 0.08, 0.06),
    MET1: ((68, 44), 0.15, 0.17, 0.085, 0.085),
    MET2: ((69, 44), 0.2, 0.2, 0.085, 0.065),
    MET3: ((70, 44), 0.2, 0.2, 0.09, 0.065),
}
PAD = 0.42
MET3_LABEL = (70, 5)


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / 0.005) * 0.005, 4)


# schematic

@dataclass
class Part:
    name: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split(";")[0].strip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text and not text.startswith("*"):
                lines.append(text)
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = subcircuits[words[1]] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                nodes = [word for word in words if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words if "=" in word)
                current[1].append((nodes[0], nodes[1:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, mapping, parts, owners):
    for instance, nodes, model, params in subcircuits[name][1]:
        nets = []
        for node in nodes:
            if node not in mapping:
                if owners.setdefault(node, name) != name:
                    raise LayoutError(f"internal net {node} of {name} clashes with one of {owners[node]}")
                mapping[node] = node
            nets.append(mapping[node])
        if model in subcircuits:
            flatten(subcircuits, model, dict(zip(subcircuits[model][0], nets)), parts, owners)
            continue
        if instance in parts:
            raise LayoutError(f"instance name {instance} appears twice in the cell")
        if "fet" in model:
            terminals = ("drain", "gate", "source", "body")
        elif "cap_mim" in model:
            terminals = ("top", "bottom")
        else:
            terminals = ("upper", "lower", "body")
        parts[instance] = Part(instance, model, dict(zip(terminals, nets)), params)


def read_parts(plan):
    subcircuits = read_subcircuits(plan.schematic)
    if plan.top not in subcircuits:
        raise LayoutError(f"no subcircuit {plan.top} in {', '.join(plan.schematic)}")
    ports = subcircuits[plan.top][0]
    if tuple(ports) != plan.ports:
        raise LayoutError(f"{plan.top} ports are {' '.join(ports)}, the drawing labels {' '.join(plan.ports)}")
    parts = {}
    flatten(subcircuits, plan.top, {port: port for port in ports}, parts, {port: plan.top for port in ports})
    return parts


# units: one drawn cell with its terminal rectangles and nets

@dataclass
class Unit:
    cell: gdstk.Cell
    terminals: dict
    nets: dict
    letter: str = ""
    mirrored: bool = False
    flipped: bool = False
    origin: tuple = (0.0, 0.0)
    box: tuple = None

    def __post_init__(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (x0, y0, x1, y1)

    def place(self, rect):
        x0, y0, x1, y1 = rect
        ox, oy = self.origin
        left, bottom, right, top = self.box
        if self.mirrored:
            x0, x1 = left + right - x1, left + right - x0
        if self.flipped:
            y0, y1 = bottom + top - y1, bottom + top - y0
        return snap(x0 + ox), snap(y0 + oy), snap(x1 + ox), snap(y1 + oy)

    def reference(self):
        left, bottom, right, top = self.box
        x, y = self.origin
        if self.mirrored and self.flipped:
            return gdstk.Reference(self.cell, (x + left + right, y + bottom + top), rotation=math.pi)
        if self.mirrored:
            return gdstk.Reference(self.cell, (x + left + right, y), rotation=math.pi, x_reflection=True)
        if self.flipped:
            return gdstk.Reference(self.cell, (x, y + bottom + top), x_reflection=True)
        return gdstk.Reference(self.cell, self.origin)


def mos_kind(part):
    match = re.fullmatch(r"sky130_fd_pr__([np])fet_01v8(_lvt)?", part.model)
    if match is None:
        raise LayoutError(f"{part.name}: no drawing for model {part.model}")
    return match.group(1), "lvt" if match.group(2) else "svt"


def mos_units(part, count, cells):
    """Cell and terminals of one of count equal units of a schematic device."""
    polarity, flavour = mos_kind(part)
    width, length, fingers = (float(part.params[key]) for key in ("w", "l", "nf"))
    if fingers % count:
        raise LayoutError(f"{part.name} has nf={fingers:g}, which does not split into the {count} equal units "
                          "of its letters in the floorplan; change the patterns or the finger count")
    unit_fingers = int(fingers) // count
    finger_width = round(width / fingers, 4)
    if abs(finger_width / 0.005 - round(finger_width / 0.005)) > 1e-6:
        raise LayoutError(f"{part.name}: finger width W/nf = {width:g}/{fingers:g} um is off the 5 nm grid")
    key = (polarity, flavour, length, finger_width, unit_fingers)
    if key not in cells:
        cell = device.draw_mos(*key)
        cell.remove(*cell.labels)
        cells[key] = cell, device.terminals(*key)
    return cells[key]


def passive_cells(parts, counts, work):
    """Cell and terminals of every passive; a MIM named by several letters becomes that many equal squares."""
    wanted = {}
    for part in parts.values():
        width, length = float(part.params["w"]), float(part.params["l"])
        count = counts.get(part.name, 1)
        if "cap_mim" in part.model:
            if count > 1:
                width = length = round(math.sqrt(width * length / count), 2)
            if max(width, length) > MIM_MAX + 1e-6:
                raise LayoutError(f"{part.name}: the kit's MIM is at most {MIM_MAX:g} um a side, not "
                                  f"{width:g} x {length:g}; split it into more units in its pattern")
            wanted[part.name] = passives.capacitor(f"cap_w{width:g}_l{length:g}".replace(".", "p"), width, length)
        elif "res_high_po" in part.model:
            if count > 1:
                raise LayoutError(f"{part.name}: a resistor is drawn as one unit, so it takes one letter")
            try:
                wanted[part.name] = passives.resistor(f"res_w{width:g}_l{length:g}".replace(".", "p"), length, width)
            except ToolError as error:
                raise LayoutError(str(error)) from None
    drawn = passives.generate(sorted(set(wanted.values())), work / "passives")
    result = {}
    for name, (cell_name, generator, _) in wanted.items():
        cell = drawn[cell_name]
        terminals = passives.capacitor_terminals(cell) if "cap" in generator else passives.resistor_terminals(cell)
        result[name] = cell, terminals
    return result


def build_rows(parts, plan):
    cells = {}
    counts = Counter(letters[letter] for groups in plan.rows for pattern, letters in groups
                     for letter in pattern if letter != "D")
    drawn_passives = passive_cells({name: part for name, part in parts.items() if "fet" not in part.model}, counts,
                                   plan.work)
    used = set()
    rows = []
    for index, groups in enumerate(plan.rows):
        row = []
        for pattern, letters in groups:
            group = []
            for letter in pattern:
                name = letters[pattern.strip("D")[0] if letter == "D" else letter]
                part = parts.get(name)
                if part is None:
                    raise LayoutError(f"pattern {pattern} names {name}, which is not in the schematic")
                if "fet" in part.model:
                    cell, terminals = mos_units(part, counts[name], cells)
                else:
                    cell, terminals = drawn_passives[name]
                nets = {terminal: "vss" if letter == "D" else part.nets[terminal] for terminal in part.nets}
                group.append(Unit(cell, terminals, nets, letter, mirrored=name in plan.mirrored,
                                  flipped=index in plan.flipped))
                used.add(name)
            row.append(group)
        rows.append(row)
    missing = sorted(set(parts) - used)
    if missing:
        raise LayoutError(f"devices with no place in the floorplan: {', '.join(missing)}")
    return rows


# shapes with their nets, for the spacing checks of the wiring

class Shapes:
    BIN = 5.0

    def __init__(self):
        self.bins = defaultdict(list)

    def add(self, layer, rect, net):
        for column in range(int(rect[0] // self.BIN), int(rect[2] // self.BIN) + 1):
            self.bins[layer, column].append((rect, net))

    def inflate(self, layer, rect, net, margin):
        self.add(layer, (rect[0] - margin, rect[1] - margin, rect[2] + margin, rect[3] + margin), net)

    def clear(self, layer, rect, net):
        """True if rect keeps the spacing to every shape, or touches shapes of its own net."""
        space = SPACE.get(layer, 0.0)
        for other, other_net in self.near(layer, rect, space):
            if other_net == net and net is not None and touches(rect, other):
                continue
            if (other[0] < rect[2] + space and rect[0] < other[2] + space
                    and other[1] < rect[3] + space and rect[1] < other[3] + space):
                return False
        return True

    def near(self, layer, rect, space):
        seen = set()
        for column in range(int((rect[0] - space) // self.BIN), int((rect[2] + space) // self.BIN) + 1):
            for item in self.bins.get((layer, column), ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def register_unit(shapes, unit):
    """Device metal as obstacles, with the net of the terminal it touches."""
    placed = [(layer, unit.place(rect), unit.nets[name])
              for name, rects in unit.terminals.items() if name in unit.nets for layer, rect in rects]
    for polygon in unit.cell.polygons:
        layer = (polygon.layer, polygon.datatype)
        if layer not in SPACE:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        rect = unit.place((x0, y0, x1, y1))
        nets = {net for other_layer, other, net in placed if other_layer == layer and touches(rect, other)}
        net = nets.pop() if len(nets) == 1 else None
        shapes.add(layer, rect, net)
        if layer == MET3 and "cap" in unit.cell.name:
            shapes.inflate(layer, rect, None, PLATE_MARGIN)


# drawing helpers

class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.shapes = Shapes()

    def box(self, layer, rect, net=None):
        rect = tuple(snap(value) for value in rect)
        self.cell.add(gdstk.rectangle(rect[:2], rect[2:], layer=layer[0], datatype=layer[1]))
        if layer in SPACE:
            self.shapes.add(layer, rect, net)
        return rect

    def cuts(self, below, rect):
        layer, size, space, lower, upper = CUTS[below]
        enclosure = max(lower, upper)
        x0, y0, x1, y1 = rect
        nx = max(1, int((x1 - x0 - 2 * enclosure + space) // (size + space)))
        ny = max(1, int((y1 - y0 - 2 * enclosure + space) // (size + space)))
        left = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        bottom = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(left + i * (size + space)), snap(bottom + j * (size + space))
                # cuts of overlapping pads of one net would merge or crowd, so the first array wins
                if not self.shapes.clear(layer, (x, y, x + size, y + size), None):
                    continue
                self.shapes.add(layer, (x, y, x + size, y + size), None)
                self.cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))

    def stack(self, rect, low, high, net):
        """Metal pads on every layer from low to high, joined by cut arrays."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            self.box(METALS[index], rect, net)
        for index in range(first, last):
            self.cuts(METALS[index], rect)

    def stack_clear(self, rect, low, high, net):
        first, last = METALS.index(low), METALS.index(high)
        return all(self.shapes.clear(METALS[index], rect, net) for index in range(first, last + 1))


# floorplan

def place_rows(rows):
    """x of every unit, each row centred on x = 0; returns the row heights."""
    heights = []
    for row in rows:
        width = sum(sum(unit.box[2] - unit.box[0] for unit in group) + UNIT_GAP * (len(group) - 1) for group in row)
        x = -(width + GROUP_GAP * (len(row) - 1)) / 2
        for group in row:
            for unit in group:
                unit.origin = (snap(x - unit.box[0]), 0.0)
                x += unit.box[2] - unit.box[0] + UNIT_GAP
            x += GROUP_GAP - UNIT_GAP
        heights.append(max(unit.box[3] - unit.box[1] for group in row for unit in group))
    return heights


def side(unit, name, rects):
    if "cap" in unit.cell.name:
        return "down"
    centre = sum(rect[1] + rect[3] for _, rect in rects) / (2 * len(rects))
    box = unit.box
    return "up" if (centre > (box[1] + box[3]) / 2) != unit.flipped else "down"


def wired_terminals(rows):
    """Each wired terminal with its row index and whether its stub runs up to the channel above."""
    for index, row in enumerate(rows):
        for group in row:
            for unit in group:
                for name, rects in unit.terminals.items():
                    if name in unit.nets:
                        yield index, unit, name, rects, side(unit, name, rects) == "up"


def plan_channels(rows):
    """Nets of every channel, ordered so that stubs from below and above cross least."""
    below, above = defaultdict(set), defaultdict(set)
    for index, unit, name, _, up in wired_terminals(rows):
        if up:
            below[index + 1].add(unit.nets[name])
        else:
            above[index].add(unit.nets[name])
    channels = []
    for index in range(len(rows) + 1):
        low, high = below[index], above[index]
        channels.append(sorted(low - high) + sorted(low & high) + sorted(high - low))
    return channels


def draw(plan):
    parts = read_parts(plan)
    rows = build_rows(parts, plan)
    heights = place_rows(rows)
    channels = plan_channels(rows)

    # row and track heights
    tracks = []
    y = 0.0
    row_bottom = []
    for index, nets in enumerate(channels):
        y += CHANNEL_MARGIN
        channel = {}
        for net in nets:
            channel[net] = (snap(y), snap(y + plan.track_width(net)))
            y += plan.track_width(net) + TRACK_SPACE
        tracks.append(channel)
        y += CHANNEL_MARGIN - TRACK_SPACE
        if index < len(rows):
            row_bottom.append(snap(y))
            y += heights[index]

    cell = gdstk.Cell(plan.top)
    drawing = Drawing(cell)
    for index, row in enumerate(rows):
        for group in row:
            for unit in group:
                unit.origin = (unit.origin[0], snap(row_bottom[index] - unit.box[1]))
                cell.add(unit.reference())
                register_unit(drawing.shapes, unit)
        wells = [unit.place(tuple(c for corner in polygon.bounding_box() for c in corner))
                 for group in row for unit in group for polygon in unit.cell.polygons
                 if (polygon.layer, polygon.datatype) == NWELL]
        if wells:
            # one well for the row, so that the unit wells never meet at less than the well spacing
            drawing.box(NWELL, (min(w[0] for w in wells), min(w[1] for w in wells),
                                max(w[2] for w in wells), max(w[3] for w in wells)))

    # stubs from every terminal to its track
    reach = defaultdict(list)
    for index, unit, name, rects, up in wired_terminals(rows):
        net = unit.nets[name]
        channel = index + 1 if up else index
        x = connect(drawing, unit, name, rects, net, tracks[channel][net], up, plan.stub_width.get(net, NARROW))
        reach[net, channel].append(x)

    # tracks and trunks
    left_edge = min(x for (_, _), xs in reach.items() for x in xs)
    right_edge = max(x for (_, _), xs in reach.items() for x in xs)
    row_left = min(unit.place(unit.box)[0] for row in rows for group in row for unit in group)
    row_right = max(unit.place(unit.box)[2] for row in rows for group in row for unit in group)
    left_edge, right_edge = min(left_edge, row_left), max(right_edge, row_right)
    spans = defaultdict(list)
    for (net, channel), xs in reach.items():
        spans[net].append(channel)
    trunked = {net for net, used in spans.items() if len(used) > 1 or net in plan.ports}
    columns = {}
    for order, direction, edge in ((plan.left, -1, left_edge), (plan.right, 1, right_edge)):
        x = edge + direction * TRUNK_MARGIN
        for net in order:
            if net in trunked:
                width = plan.width.get(net, 0.6)
                columns.setdefault(net, []).append((x, x + direction * width))
                x += direction * (width + TRUNK_SPACE)
    lost = sorted(trunked - set(columns))
    if lost:
        raise LayoutError(f"nets with no trunk column: {', '.join(lost)}; add them to the left or right order")

    bottom_edge = 0.0
    for net, used in spans.items():
        trunk_xs = [value for column in columns.get(net, []) for value in column]
        # a track ends past the far side of its last stub
        overhang = max(0.3, plan.stub_width.get(net, NARROW) / 2)
        for channel in used:
            low, high = tracks[channel][net]
            extent = reach[net, channel] + trunk_xs
            drawing.box(MET2, (min(extent) - overhang, low, max(extent) + overhang, high), net)
        for column in columns.get(net, []):
            x0, x1 = sorted(column)
            ys = [value for channel in used for value in tracks[channel][net]]
            lowest = bottom_edge if net in plan.ports else min(ys)
            drawing.box(MET3, (x0, lowest, x1, max(ys)), net)
            for channel in used:
                low, high = tracks[channel][net]
                drawing.cuts(MET2, (x0, low, x1, high))
        if net in plan.ports:
            x0, x1 = sorted(columns[net][0])
            cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap(bottom_edge + 0.3)), layer=MET3_LABEL[0],
                                 texttype=MET3_LABEL[1]))
    return cell, rows


def connect(drawing, unit, name, rects, net, track, up, width):
    """Via stack on the terminal (or beside the unit) and a stub of the given width to the track; returns its x."""
    low_track, high_track = track
    left, bottom, right, top = unit.place(unit.box)
    options = []
    for layer, rect in rects:
        x0, y0, x1, y1 = unit.place(rect)
        centre_y = (y0 + y1) / 2
        pad = (centre_y - max(PAD, y1 - y0) / 2, centre_y + max(PAD, y1 - y0) / 2)
        middle = (x0 + x1) / 2
        count = max(0, int(((x1 - x0) - width) / 2 // STEP))
        for k in range(count + 1):
            for sign in (1, -1) if k else (1,):
                options.append((layer, middle + sign * k * STEP, pad, None))
        # beside the unit, reached by a strap on the terminal's own layer
        for gap_x in (left - UNIT_GAP / 2, right + UNIT_GAP / 2):
            options.append((layer, gap_x, pad, (x0, y0, x1, y1)))
    stub_layer = MET4 if any(layer == MET4 for layer, _ in rects) else MET3
    for layer, x, (pad_low, pad_high), strap in options:
        rect = (snap(x - width / 2), snap(pad_low), snap(x + width / 2), snap(pad_high))
        if stub_layer == MET4:
            stub = (rect[0], low_track, rect[2], rect[3]) if not up else (rect[0], rect[1], rect[2], high_track)
            landing = (rect[0], min(low_track, high_track - 0.6), rect[2], high_track)
            if not (drawing.shapes.clear(MET4, stub, net) and drawing.shapes.clear(MET3, landing, net)):
                continue
            drawing.box(MET4, stub, net)
            drawing.box(MET3, landing, net)
            drawing.cuts(MET3, (rect[0], low_track, rect[2], high_track))
            drawing.cuts(MET2, (rect[0], low_track, rect[2], high_track))
            return snap(x)
        stub = (rect[0], rect[1], rect[2], high_track) if up else (rect[0], low_track, rect[2], rect[3])
        bridge = None
        if strap is not None:
            bridge = (min(strap[0], rect[0]), strap[1], max(strap[2], rect[2]), strap[3])
            if not drawing.shapes.clear(layer, bridge, net):
                continue
        if not (drawing.stack_clear(rect, layer, MET3, net) and drawing.shapes.clear(MET3, stub, net)):
            continue
        if bridge is not None:
            drawing.box(layer, bridge, net)
        drawing.stack(rect, layer, MET3, net)
        drawing.box(MET3, stub, net)
        drawing.cuts(MET2, (rect[0], low_track, rect[2], high_track))
        return snap(x)
    raise LayoutError(f"no room for a via to {name} ({net}) of {unit.cell.name} "
                      f"at x = {left:.2f} um, y = {bottom:.2f} um")


def plot(cell, rows, path, plan):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {(64, 20): "#d9d9d9", (65, 20): "#4caf50", (66, 20): "#e53935", (68, 20): "#1e88e5",
               (69, 20): "#8e24aa", (70, 20): "#fb8c00", (71, 20): "#6d4c41"}
    flat = cell.copy(plan.top + "_plot").flatten()
    figure, axes = plt.subplots(figsize=(8, 8))
    for layer, colour in colours.items():
        points = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=0.45))
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=5, rotation=90, ha="center", va="top")
    for row in rows:
        for group in row:
            for unit in group:
                x0, _, x1, y1 = unit.place(unit.box)
                axes.text((x0 + x1) / 2, y1 + 0.4, unit.letter, fontsize=4, ha="center", va="bottom")
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(plan.top)
    figure.tight_layout()
    figure.savefig(path, dpi=150, metadata={"Description": f"Generated by make {plan.target} (flow.{plan.target})"})
    plt.close(figure)


def build(plan, gds, plot_path):
    """Draw the plan into gds and, unless plot_path is 'none', its plot; exits with the engine's message."""
    gds = Path(gds)
    try:
        cell, rows = draw(plan)
    except (LayoutError, ValueError, KeyError, OSError) as error:
        sys.exit(f"make {plan.target}: {error}")
    gds.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(gds), timestamp=device.FIXED_TIME)
    if str(plot_path) != "none":
        plot(cell, rows, plot_path, plan)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{gds}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(cell.references)} units")
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw tical_core (make core).")
    parser.add_argument("--pair", default=SCHEMATIC[2], help="the tical_pair netlist to draw")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--plot", default=str(PLOT), help="layout plot, or 'none'")
    options = parser.parse_args()
    schematic = tuple(options.pair if path == SCHEMATIC[2] else path for path in SCHEMATIC)
    build(replace(CORE, schematic=schematic), options.gds, options.plot)


if __name__ == "__main__":
    main()
