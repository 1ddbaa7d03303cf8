"""MIM capacitors and high-resistance poly resistors from Magic's own generators."""

import subprocess
from pathlib import Path

import gdstk

from flow.spice import ToolError, pdk_root, require_tool

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
MET1 = (68, 20)
MET4 = (71, 20)


def script(parts):
    lines = []
    for name, generator, options in parts:
        lines += [f"load {name}", "box 0 0 0 0",
                  f"magic::gencell sky130::{generator} {name}_device {options}",
                  f"gds write {name}.gds"]
    return "\n".join(lines + ["quit -noprompt"]) + "\n"


def generate(parts, directory):
    """Run Magic once for every part; return {name: flattened gdstk cell}."""
    require_tool("magic")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "passives.tcl").write_text(script(parts))
    for name, _, _ in parts:
        (directory / f"{name}.gds").unlink(missing_ok=True)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk_root() / MAGICRC), "passives.tcl"],
        cwd=directory, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (directory / "passives.log").write_text(result.stdout + result.stderr)
    cells = {}
    for name, _, _ in parts:
        path = directory / f"{name}.gds"
        if result.returncode != 0 or not path.is_file():
            raise ToolError(f"Magic did not draw {name} (exit {result.returncode}); see {directory}/passives.log")
        library = gdstk.read_gds(str(path))
        top = next(cell for cell in library.top_level() if cell.name == name)
        cell = top.copy(name).flatten()
        cell.remove(*cell.labels)
        cells[name] = cell
    return cells


def rectangles(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return boxes


def capacitor(name, width, length):
    return name, "sky130_fd_pr__cap_mim_m3_1", f"w {width:g} l {length:g}"


# widths that Magic's res_high_po generators draw, each with its own contact head
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def resistor(name, length, width=5.73):
    if not any(abs(width - drawn) < 1e-6 for drawn in RESISTOR_WIDTHS):
        raise ToolError(f"{name}: res_high_po is drawn at {', '.join(f'{w:g}' for w in RESISTOR_WIDTHS)} um, "
                        f"not W={width:g}")
    return name, f"sky130_fd_pr__res_high_po_{width:.2f}".replace(".", "p"), f"l {length:g}"


def capacitor_terminals(cell):
    """Top plate and bottom plate, both on met4."""
    plates = sorted(rectangles(cell, MET4), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    if len(plates) != 2:
        raise ToolError(f"{cell.name}: expected two met4 plates from Magic, found {len(plates)}")
    return {"top": [(MET4, plates[1])], "bottom": [(MET4, plates[0])]}


def resistor_terminals(cell):
    """Lower and upper end, on met1."""
    ends = sorted(rectangles(cell, MET1), key=lambda box: box[1])
    if len(ends) != 2:
        raise ToolError(f"{cell.name}: expected two met1 ends from Magic, found {len(ends)}")
    return {"lower": [(MET1, ends[0])], "upper": [(MET1, ends[1])]}
