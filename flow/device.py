"""Multi-finger SKY130 1.8 V MOS devices (nfet/pfet, lvt/svt) drawn with gdstk."""

import datetime
import math
from dataclasses import dataclass

import gdstk

GRID = 0.005

# SKY130 GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# kit device of each (polarity, flavour)
MODELS = {
    ("n", "lvt"): "sky130_fd_pr__nfet_01v8_lvt",
    ("n", "svt"): "sky130_fd_pr__nfet_01v8",
    ("p", "lvt"): "sky130_fd_pr__pfet_01v8_lvt",
    ("p", "svt"): "sky130_fd_pr__pfet_01v8",
}

# design rules (um)
CONTACT = 0.17
VIA = 0.15
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA_SPACE = 0.17
GATE_TO_CONTACT = 0.06
SOURCE_DRAIN = 2 * GATE_TO_CONTACT + CONTACT
DIFF_ENCLOSE_LICON = 0.06
LI_END_ENCLOSE = 0.08
LI_SPACE = 0.17
LI_MIN_LENGTH = 0.35
MET1_ENCLOSE = 0.03
MET1_END_ENCLOSE = 0.06
MET1_SPACE = 0.14
MET1_MIN_LENGTH = 0.4
VIA_ENCLOSE = 0.055
VIA_END_ENCLOSE = 0.085
POLY_ENDCAP = 0.13
POLY_ENCLOSE_LICON = 0.085
POLY_SIDE_ENCLOSE = 0.05
# 0.19 um would do for NMOS, but a PMOS needs 0.235 um to its p+ implant (licon.9)
POLY_CONTACT_FROM_DIFF = 0.235
NPC_ENCLOSE = 0.1
IMPLANT_ENCLOSE = 0.125
LVTN_ENCLOSE = 0.18
NWELL_ENCLOSE = 0.18
TAP_ENCLOSE_LICON = 0.12
TAP_TO_DIFF = 0.27

# gate strap: met1 over one licon and one mcon a finger
GATE_STRAP_WIDTH = CONTACT + 2 * MET1_ENCLOSE
# drain pad and riser: via1 enclosed 0.085 across the finger, 0.055 along it
DRAIN_PAD_WIDTH = VIA + 2 * VIA_END_ENCLOSE
DRAIN_BUS_GAP = 0.14
DRAIN_BUS_HEIGHT = 0.3


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


@dataclass(frozen=True)
class Geometry:
    """Drawn numbers that the sizing model needs (um)."""

    length: float
    finger_width: float
    fingers: int
    source_drain: float
    poly_end: float
    poly_extension: float
    gate_contacts: int
    drain_regions: int
    source_regions: int
    strap_width: float

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 4)

    @property
    def pitch(self):
        return round(self.length + self.source_drain, 4)


def contact_row(start, stop, pitch_space, size=CONTACT):
    """Centred row of contact cuts inside [start, stop]; returns lower edges."""
    span = stop - start
    count = max(1, int(math.floor((span - size) / (size + pitch_space) + 1e-6)) + 1)
    used = count * size + (count - 1) * pitch_space
    first = snap_down(start + (span - used) / 2)
    return [snap(first + k * (size + pitch_space)) for k in range(count)]


def check_kind(polarity, flavour):
    if (polarity, flavour) not in MODELS:
        raise ValueError(f"no device of polarity {polarity!r} and flavour {flavour!r}; "
                         "polarity is 'n' or 'p', flavour 'lvt' or 'svt'")


LVT_PMOS_MIN_LENGTH = 0.35
# KLayout's licon.12 flags diffusion this wide or wider both ways, contacts or not
DIFF_OPEN_MAX = 5.7


def check_size(length, finger_width, fingers, polarity="n", flavour="lvt"):
    if fingers < 1 or int(fingers) != fingers:
        raise ValueError(f"finger count must be a positive integer, got {fingers}")
    if finger_width < 0.42 - 1e-9:
        raise ValueError(f"finger width {finger_width} um is under 0.42 um, where the 1.8 V devices have no model")
    if length < 0.15 - 1e-9:
        raise ValueError(f"length {length} um is under the 0.15 um minimum")
    for name, value in (("length", length), ("finger width", finger_width)):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise ValueError(f"{name} {value} um is off the {GRID} um grid")
    if (polarity, flavour) == ("p", "lvt") and length < LVT_PMOS_MIN_LENGTH - 1e-9:
        raise ValueError(f"length {length} um is under the {LVT_PMOS_MIN_LENGTH} um minimum of pfet_01v8_lvt (poly.1b)")


def geometry(length, finger_width, fingers):
    check_size(length, finger_width, fingers)
    return Geometry(
        length=length,
        finger_width=finger_width,
        fingers=fingers,
        source_drain=SOURCE_DRAIN,
        poly_end=POLY_ENDCAP,
        poly_extension=POLY_CONTACT_FROM_DIFF + CONTACT / 2,
        gate_contacts=fingers,
        drain_regions=(fingers + 1) // 2,
        source_regions=(fingers + 2) // 2,
        strap_width=GATE_STRAP_WIDTH,
    )


def widen(low, high, minimum):
    """Grow [low, high] about its centre to at least minimum."""
    if high - low >= minimum:
        return low, high
    start = snap_down((low + high - minimum) / 2)
    return start, snap(start + math.ceil(minimum / GRID - 1e-6) * GRID)


def _build(polarity, flavour, length, finger_width, fingers, name):
    """Draw one device; return the cell and its terminal rectangles.

    Gates run vertically and are joined by a poly bar above the active area,
    with one licon and one mcon a finger under a met1 strap. Source regions
    (even index, from the left) run down in li1 to a bus with met1 on top.
    Drain regions rise through via1 on a met1 pad to met2 risers and a met2 bus
    above the gate strap. The body tap strip lies below the source bus.
    """
    check_kind(polarity, flavour)
    check_size(length, finger_width, fingers, polarity, flavour)
    shape = geometry(length, finger_width, fingers)
    L, wf, nf = length, finger_width, fingers
    active_right = snap(nf * L + (nf + 1) * SOURCE_DRAIN)
    if wf >= DIFF_OPEN_MAX - 1e-9 and active_right >= DIFF_OPEN_MAX - 1e-9:
        raise ValueError(f"{nf} fingers of {wf} um give a {active_right:g} x {wf:g} um diffusion, which the kit's "
                         f"KLayout deck refuses (licon.12); keep fingers under {DIFF_OPEN_MAX} um wide")
    cell = gdstk.Cell(name)
    terminals = {"gate": [], "drain": [], "source": [], "body": []}

    def box(layer, x0, y0, x1, y1, terminal=None):
        corners = (snap(x0), snap(y0), snap(x1), snap(y1))
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))
        if terminal is not None:
            terminals[terminal].append((layer, corners))
        return corners

    device_implant, tap_implant = (NSDM, PSDM) if polarity == "n" else (PSDM, NSDM)
    pitch = shape.pitch
    gate_left = [snap(SOURCE_DRAIN + k * pitch) for k in range(nf)]
    region_centre = [snap(SOURCE_DRAIN / 2 + k * pitch) for k in range(nf + 1)]

    # active area and implants
    box(DIFF, 0, 0, active_right, wf)
    box(device_implant, -IMPLANT_ENCLOSE, -IMPLANT_ENCLOSE, active_right + IMPLANT_ENCLOSE, wf + IMPLANT_ENCLOSE)
    if flavour == "lvt":
        box(LVTN, -LVTN_ENCLOSE, -LVTN_ENCLOSE, active_right + LVTN_ENCLOSE, wf + LVTN_ENCLOSE)

    # gate fingers and contact bar
    bar_contact_low = wf + POLY_CONTACT_FROM_DIFF
    bar_contact_high = bar_contact_low + CONTACT
    bar_low = bar_contact_low - POLY_ENCLOSE_LICON
    bar_high = bar_contact_high + POLY_ENCLOSE_LICON
    gate_cuts = [snap(x + L / 2 - CONTACT / 2) for x in gate_left]
    for x in gate_left:
        box(POLY, x, -POLY_ENDCAP, x + L, bar_high)
    box(POLY, min(gate_left[0], gate_cuts[0] - POLY_SIDE_ENCLOSE), bar_low,
        max(gate_left[-1] + L, gate_cuts[-1] + CONTACT + POLY_SIDE_ENCLOSE), bar_high)
    for x in gate_cuts:
        box(LICON, x, bar_contact_low, x + CONTACT, bar_contact_high)
        box(MCON, x, bar_contact_low, x + CONTACT, bar_contact_high)
    box(NPC, gate_cuts[0] - NPC_ENCLOSE, bar_contact_low - NPC_ENCLOSE,
        gate_cuts[-1] + CONTACT + NPC_ENCLOSE, bar_contact_high + NPC_ENCLOSE)
    gate_li = widen(gate_cuts[0] - LI_END_ENCLOSE, gate_cuts[-1] + CONTACT + LI_END_ENCLOSE, LI_MIN_LENGTH)
    box(LI, gate_li[0], bar_contact_low, gate_li[1], bar_contact_high)
    strap = widen(gate_cuts[0] - MET1_END_ENCLOSE, gate_cuts[-1] + CONTACT + MET1_END_ENCLOSE, MET1_MIN_LENGTH)
    strap_low = bar_contact_low - MET1_ENCLOSE
    strap_high = bar_contact_high + MET1_ENCLOSE
    gate_strap = box(MET1, strap[0], strap_low, strap[1], strap_high, "gate")

    # source and drain contacts
    cuts = contact_row(DIFF_ENCLOSE_LICON, wf - DIFF_ENCLOSE_LICON, LICON_SPACE)
    contact_low, contact_high = cuts[0], cuts[-1] + CONTACT
    li_low = contact_low - LI_END_ENCLOSE
    li_high = contact_high + LI_END_ENCLOSE
    vias = contact_row(contact_low, contact_high, MCON_SPACE)
    via1s = contact_row(contact_low, contact_high, VIA_SPACE, size=VIA)
    pad_low = min(contact_low, via1s[0]) - VIA_ENCLOSE
    pad_high = max(contact_high, via1s[-1] + VIA) + VIA_ENCLOSE

    source_bus_high = min(li_low, -POLY_ENDCAP) - LI_SPACE - 0.03
    source_bus_low = source_bus_high - CONTACT - 2 * MET1_END_ENCLOSE - 0.04
    drain_bus_low = strap_high + DRAIN_BUS_GAP
    drain_bus_high = drain_bus_low + DRAIN_BUS_HEIGHT

    risers = []
    for k, centre in enumerate(region_centre):
        left = centre - CONTACT / 2
        for y in cuts:
            box(LICON, left, y, left + CONTACT, y + CONTACT)
        if k % 2 == 0:
            box(LI, left, source_bus_high - 0.01, left + CONTACT, li_high)
            continue
        box(LI, left, li_low, left + CONTACT, li_high)
        for y in vias:
            box(MCON, left, y, left + CONTACT, y + CONTACT)
        pad_left = centre - DRAIN_PAD_WIDTH / 2
        box(MET1, pad_left, pad_low, pad_left + DRAIN_PAD_WIDTH, pad_high)
        for y in via1s:
            box(VIA1, centre - VIA / 2, y, centre + VIA / 2, y + VIA)
        risers.append(box(MET2, pad_left, pad_low, pad_left + DRAIN_PAD_WIDTH, drain_bus_high))

    # source bus
    box(LI, 0, source_bus_low, active_right, source_bus_high)
    source_vias = contact_row(MET1_END_ENCLOSE, active_right - MET1_END_ENCLOSE, MCON_SPACE)
    via_low = snap((source_bus_low + source_bus_high - CONTACT) / 2)
    for x in source_vias:
        box(MCON, x, via_low, x + CONTACT, via_low + CONTACT)
    source_ends = widen(source_vias[0] - MET1_END_ENCLOSE, source_vias[-1] + CONTACT + MET1_END_ENCLOSE,
                        MET1_MIN_LENGTH)
    source_bus = box(MET1, source_ends[0], via_low - MET1_ENCLOSE,
                     source_ends[1], via_low + CONTACT + MET1_ENCLOSE, "source")

    # drain bus
    drain_ends = widen(risers[0][0], risers[-1][2], 0.6)
    drain_bus = box(MET2, drain_ends[0], drain_bus_low, drain_ends[1], drain_bus_high, "drain")

    # body tap
    tap_high = snap(min(source_bus_low - LI_SPACE - 0.05, -IMPLANT_ENCLOSE - TAP_TO_DIFF))
    tap_low = tap_high - CONTACT - 2 * TAP_ENCLOSE_LICON
    box(TAP, 0, tap_low, active_right, tap_high)
    box(tap_implant, -IMPLANT_ENCLOSE, tap_low - IMPLANT_ENCLOSE, active_right + IMPLANT_ENCLOSE,
        min(tap_high + IMPLANT_ENCLOSE, -IMPLANT_ENCLOSE))
    tap_cuts = contact_row(TAP_ENCLOSE_LICON, active_right - TAP_ENCLOSE_LICON, LICON_SPACE)
    tap_cut_low = tap_low + TAP_ENCLOSE_LICON
    for x in tap_cuts:
        box(LICON, x, tap_cut_low, x + CONTACT, tap_cut_low + CONTACT)
    box(LI, tap_cuts[0] - LI_END_ENCLOSE, tap_cut_low, tap_cuts[-1] + CONTACT + LI_END_ENCLOSE,
        tap_cut_low + CONTACT)
    tap_vias = contact_row(tap_cuts[0], tap_cuts[-1] + CONTACT, MCON_SPACE)
    for x in tap_vias:
        box(MCON, x, tap_cut_low, x + CONTACT, tap_cut_low + CONTACT)
    body_ends = widen(tap_vias[0] - MET1_END_ENCLOSE, tap_vias[-1] + CONTACT + MET1_END_ENCLOSE, MET1_MIN_LENGTH)
    body_strap = box(MET1, body_ends[0], tap_cut_low - MET1_ENCLOSE,
                     body_ends[1], tap_cut_low + CONTACT + MET1_ENCLOSE, "body")

    # N-well around the PMOS device and its n+ tap
    if polarity == "p":
        box(NWELL, -NWELL_ENCLOSE, tap_low - NWELL_ENCLOSE, active_right + NWELL_ENCLOSE, wf + NWELL_ENCLOSE)

    # labels
    def label(text, layer, corners):
        x0, y0, x1, y1 = corners
        cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=layer[1]))

    label("gate", MET1_LABEL, gate_strap)
    label("drain", MET2_LABEL, drain_bus)
    label("source", MET1_LABEL, source_bus)
    label("body", MET1_LABEL, body_strap)

    (x0, y0), (x1, y1) = cell.bounding_box()
    terminals["bbox"] = (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))
    return cell, terminals


def default_name(polarity, flavour, length, finger_width, fingers):
    return f"{polarity}fet_{flavour}_l{length:g}_w{finger_width:g}_nf{fingers}".replace(".", "p")


def draw_mos(polarity, flavour, length, finger_width, fingers, name=None):
    """Return a gdstk cell of the device with gate, drain, source and body labels."""
    if name is None:
        name = default_name(polarity, flavour, length, finger_width, fingers)
    return _build(polarity, flavour, length, finger_width, fingers, name)[0]


def terminals(polarity, flavour, length, finger_width, fingers):
    """Wire landing rectangles of each terminal and the bounding box, in the cell's um.

    Returns {"gate": [(layer, (x0, y0, x1, y1)), ...], "drain": ..., "source": ...,
    "body": ..., "bbox": (x0, y0, x1, y1)}: the gate strap and source and body
    buses on met1, the drain bus on met2.
    """
    name = default_name(polarity, flavour, length, finger_width, fingers)
    return _build(polarity, flavour, length, finger_width, fingers, name)[1]


def draw_nfet(length, finger_width, fingers, name=None):
    """The input pair's nfet_01v8_lvt, as the fit draws it."""
    return draw_mos("n", "lvt", length, finger_width, fingers, name=name)


# fixed GDS header date, so that reruns give the same bytes
FIXED_TIME = datetime.datetime(2000, 1, 1)


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path), timestamp=FIXED_TIME)
