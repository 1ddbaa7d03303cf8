"""Every transistor size of the cells passes the kit's model parameter checks at each process corner."""

import shutil
import subprocess

import pytest

from flow import core, spice

CELLS = ("cells/tical_ota.spice", "cells/tical_pair.spice", "cells/tical_cmfb.spice", "cells/tical_bias.spice",
         "cells/tical_feedback.spice", "cells/tical_gain.spice", "cells/tical_sink.spice")

# The kit's own start-up file bins by finger width (ngbehavior=hsa); model checks stay on,
# because a bin with a negative parameter would only show as a fatal check.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


def transistor_sizes():
    sizes = set()
    for _, (_, instances) in core.read_subcircuits(CELLS).items():
        for _, _, model, params in instances:
            if "fet_" in model:
                sizes.add((model, params["w"], params["l"], params.get("nf", "1")))
    return sorted(sizes)


def test_cells_hold_transistors():
    models = {model for model, *_ in transistor_sizes()}
    assert {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
            "sky130_fd_pr__pfet_01v8"} <= models


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "fs"])
def test_every_size_passes_model_checks(process, tmp_path):
    if shutil.which("ngspice") is None:
        raise spice.ToolError("ngspice not found on PATH; this test needs it")
    lines = ["* model checks of every transistor size", spice.model_header(process),
             "vdd vdd 0 1.8", "vn n 0 0.7", "vp p 0 1.1"]
    for number, (model, width, length, fingers) in enumerate(transistor_sizes()):
        nodes = "p p vdd vdd" if "pfet" in model else "n n 0 0"
        lines.append(f"x{number} {nodes} {model} W={width} L={length} nf={fingers}")
    lines += [".control", "op", "print i(vdd)", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "bins.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    fatal = [line for line in log.splitlines() if "fatal" in line.lower()]
    assert not fatal, fatal[:3]
    assert result.returncode == 0 and "i(vdd) = " in log, log[-2000:]
