"""Tests of the datasheet generator on a small synthetic sign-off run."""

import math
import shutil
import struct
import tomllib
from pathlib import Path

import pytest

from flow import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = "extracted core with schematic bias and feedback"


def arguments(folder, **changes):
    paths = {
        "config": CASES / "datasheet_tical.toml",
        "run": folder / "run",
        "core-run": folder / "core_run",
        "schematic": folder / "schematic",
        "prediction": folder / "prediction.json",
        "im3-record": folder / "im3_record.csv",
        "layout": ROOT / "doc" / "tical_core.png",
        "readme": ROOT / "README.md",
        "top": ROOT / "cells" / "tical.spice",
        "supply": ROOT / "benches" / "supply.inc",
        "out": folder / "doc",
    }
    paths.update(changes)
    return [word for key, value in paths.items() for word in (f"--{key}", str(value))]


def copy_inputs(folder):
    shutil.copytree(CASES / "datasheet_run", folder / "run")
    shutil.copytree(CASES / "datasheet_core_run", folder / "core_run")
    shutil.copytree(CASES / "datasheet_schematic", folder / "schematic")
    shutil.copy(CASES / "datasheet_prediction.json", folder / "prediction.json")
    shutil.copy(CASES / "datasheet_im3_record.csv", folder / "im3_record.csv")
    return folder


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The datasheet of the synthetic run, written once for the tests that read it."""
    folder = copy_inputs(tmp_path_factory.mktemp("datasheet"))
    assert datasheet.main(arguments(folder)) == 0
    return folder / "doc"


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """A private copy of the synthetic run, so that a test can break one file of it.

    Rendering takes most of a run and these tests read only the messages, so plots are closed unsaved.
    """
    monkeypatch.setattr(datasheet, "save", lambda figure, path: datasheet.plt.close(figure))
    return copy_inputs(tmp_path)


def spec_rows():
    limits = tomllib.loads((CASES / "datasheet_limits.toml").read_text())
    config = tomllib.loads((CASES / "datasheet_tical.toml").read_text())
    return limits["spec"] + config["spec"]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


# a whole datasheet

def test_synthetic_run_gives_every_row_with_limit_and_source(written):
    text = (written / "datasheet.md").read_text()
    assert "make datasheet" in text.split("\n")[0]

    table = {}
    for line in (CASES / "datasheet_run" / "spec" / "table.md").read_text().split("\n")[3:]:
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            table[cells[0]] = cells[1]
    for row in spec_rows():
        lines = [line for line in text.split("\n") if line.startswith(f"| `{row['name']}`:")]
        assert len(lines) == 1, f"row {row['name']} appears {len(lines)} times"
        source = "model" if row["figure"].startswith("model.") else EXTRACTED
        assert f"| {table[row['about']]}" in lines[0]
        assert f"| {source} |" in lines[0]
        assert lines[0].endswith("| signoff run tests/cases/datasheet_tical.toml |")


def test_noise_figures_carry_the_gate_resistance_estimate(written):
    text = (written / "datasheet.md").read_text()
    line = next(line for line in text.split("\n") if line.startswith("| `noise`:"))
    # 23.2 ohm a gate at 85 C gives 1.437 pA/rtHz through 1.5 mS, added in quadrature to 9.0683
    assert f"Rg not in it ({math.hypot(9.0683, 1.437):.4g} with Rg)" in line
    assert "Rg not in it" in line.split("|")[3]


def test_short_rows_are_said_plainly(written):
    text = (written / "datasheet.md").read_text()
    assert "Row `im3` is short of its stretch limit: -57.9 dBc at ss_hot, against at most -60 dBc." in text
    assert "Row `phase_margin` is short of its limit: 49.35 deg at ss_hot" in text
    assert "Row `cm_phase_margin` is short" not in text


def test_technique_table_reads_each_source(written):
    text = (written / "datasheet.md").read_text()
    assert "| ss_hot | 80.1 | 80.4 | 91.5 | 81.6 |" in text
    assert "| pair device, 24 fingers | 8.00 / 8.20 (-2%) | 8.70 / 9.10 (-4%) | 9.20 / 7.70 (+19%) |" in text


def test_plots_are_small_and_embedded(written):
    text = (written / "datasheet.md").read_text()
    plots = sorted(written.glob("*.png"))
    assert [plot.name for plot in plots] == [f"datasheet_{name}.png" for name in
                                             ("ac", "im3", "loop", "model", "noise", "startup")]
    for plot in plots:
        assert f"]({plot.name})" in text
        assert png_size(plot) == (640, 400)
        assert plot.stat().st_size < 100_000
    assert "tical_core.png)" in text


# inputs that fail

@pytest.mark.parametrize("missing", [
    "run/spec/values.csv",
    "run/spec/table.md",
    "run/report.json",
    "run/spec/ac/ss_hot/ac.dat",
    "run/spec/noise/tt/noise.dat",
    "run/spec/noise/tt/cells.spice",
    "run/spec/loop/tt/cm_current.dat",
    "run/spec/startup/ss_hot/ramp.txt",
    "run/spec/model/tt/zt_compare.csv",
    "run/spec/model/ss_hot/fit.json",
    "schematic/spec/values.csv",
    "prediction.json",
    "im3_record.csv",
])
def test_missing_input_fails_naming_it(inputs, capsys, missing):
    (inputs / missing).unlink()
    assert datasheet.main(arguments(inputs)) == 1
    assert str(inputs / missing) in capsys.readouterr().err
    sheet = inputs / "doc" / "datasheet.md"
    if sheet.exists():
        assert f"**Not available:** {inputs / missing}" in sheet.read_text()


@pytest.mark.parametrize("garbled, old, new, says", [
    ("run/spec/values.csv", "noise,tt,7.88", "noise,tt,x7.88", "not a number"),
    ("run/spec/values.csv", "transimpedance,tt,66.0", "transimpedance,tt,61.0", "values.csv holds 61"),
    ("run/spec/table.md", "| common-mode loop |", "| common mode loop |", "stands where"),
    ("run/spec/table.md", "| met on the schematic |", "| waived |", "not understood"),
    ("run/report.json", '"verdict"', "verdict", "not valid JSON"),
    ("run/spec/ac/tt/ac.dat", " -6.6665925934e+00", "", "row 1 has 8 numbers"),
    ("run/spec/model/ss_hot/zt_compare.csv", "transistor_db,model_db", "model_db,transistor_db", "header"),
    ("run/spec/model/tt/fit.json", '"gm1_s"', '"gm1"', "gm1_s"),
    ("im3_record.csv", "tt,100,", "tt,many,", "not a number"),
    ("schematic/spec/ac/ss_hot/cells.spice", "* tical_core", "* tical_core, extracted by the project",
     "simulated the extracted core"),
])
def test_garbled_input_fails_naming_it(inputs, capsys, garbled, old, new, says):
    path = inputs / garbled
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert datasheet.main(arguments(inputs)) == 1
    errors = capsys.readouterr().err
    assert path.name in errors
    assert says in errors


def test_drawn_core_section(written):
    text = (written / "datasheet.md").read_text()
    assert "ended SIGNOFF PASS" in text and "120.8 ohm at ff_hot" in text


def test_missing_core_report_named(inputs):
    (inputs / "core_run" / "report.json").unlink()
    assert datasheet.main(arguments(inputs)) == 1
    assert "**Not available:** " + str(inputs / "core_run" / "report.json") in (inputs / "doc" / "datasheet.md").read_text()
