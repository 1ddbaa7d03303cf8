"""Magic extraction of a drawn device, capacitance only."""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from flow.spice import NUMBER, ToolError, pdk_root, require_tool

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
DEVICE_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass
class Extraction:
    path: Path
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def value(text):
    match = re.fullmatch(rf"({NUMBER})([afpnum]?)f?", text.strip().lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def magic_script(gds, cell):
    return f"""gds read {gds.name}
load {cell}
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "DRC_WHY [llength $boxes] $why" }}
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {cell}.spice
quit -noprompt
"""


def extract(gds, cell, directory):
    """Run Magic on one GDS file; return the SPICE path and the DRC count."""
    require_tool("magic")
    rc = pdk_root() / MAGICRC
    if not rc.is_file():
        raise ToolError(f"Magic start-up file missing: $PDK_ROOT/{MAGICRC}")
    directory = Path(directory)
    script = directory / f"{cell}.tcl"
    script.write_text(magic_script(Path(gds), cell))
    output = directory / f"{cell}.spice"
    output.unlink(missing_ok=True)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
        cwd=directory, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (directory / f"{cell}.magic.log").write_text(log)
    count = re.search(r"DRC_COUNT (\d+)", log)
    if result.returncode != 0 or count is None:
        raise ExtractionError(f"Magic failed on {gds} (exit {result.returncode}); see {cell}.magic.log")
    if not output.is_file():
        raise ExtractionError(f"Magic wrote no netlist for {cell} ({output})")
    return output, int(count.group(1))


def read_extraction(path):
    """Parse an ext2spice netlist into devices and capacitors."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"extraction file missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    extraction = Extraction(path=path)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".end", ".ends"):
            continue
        if words[0].lower().startswith(".subckt"):
            continue
        kind = words[0][0].upper()
        try:
            if kind == "X":
                params = {}
                positional = []
                for word in words[1:]:
                    if "=" in word:
                        key, text = word.split("=", 1)
                        params[key.lower()] = value(text)
                    else:
                        positional.append(word)
                if len(positional) != 5:
                    raise ValueError("expected four nodes and a model")
                extraction.devices.append(Instance(words[0], tuple(positional[:4]), positional[4], params))
            elif kind == "C":
                extraction.capacitors.append((words[0], words[1], words[2], value(words[3])))
            elif kind == "R":
                raise ExtractionError(f"{path}:{number}: resistor in a capacitance-only extraction")
            else:
                raise ValueError("unknown element")
        except (ValueError, IndexError) as error:
            raise ExtractionError(f"{path}:{number}: cannot parse '{line.strip()}' ({error})") from None
    if not extraction.devices:
        raise ExtractionError(f"{path}: no device in the extraction")
    return extraction


def check_device(extraction, length, finger_width, fingers, model=DEVICE_MODEL):
    """Magic must see exactly the drawn device: one line a finger."""
    path = extraction.path
    models = {device.model for device in extraction.devices}
    if models != {model}:
        raise ExtractionError(f"{path}: extracted {sorted(models)}, expected {model}")
    if len(extraction.devices) != fingers:
        raise ExtractionError(f"{path}: {len(extraction.devices)} fingers extracted, {fingers} drawn")
    for device in extraction.devices:
        w, l = device.params.get("w"), device.params.get("l")
        if w is None or l is None or abs(w - finger_width) > 1e-6 or abs(l - length) > 1e-6:
            raise ExtractionError(f"{path}: {device.name} has w={w} l={l}, drawn w={finger_width} l={length}")
        if device.nodes[1] != "gate" or device.nodes[3] != "body" or {device.nodes[0], device.nodes[2]} != {"drain", "source"}:
            raise ExtractionError(f"{path}: {device.name} terminals {device.nodes} do not match the labels")
