"""Tests of the datasheet generator on a small synthetic sign-off run."""

import math
import re
import shutil
import struct
import tomllib
from pathlib import Path

import pytest

from flow import datasheet, datasheet_plots, technique

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = "extracted core with schematic bias and feedback"
RX_RECORDS = ["rx_blockers_record.csv", "rx_image_record.csv", "rx_fullscale_record.csv"]
SEQUENCE_RECORD = "rx_sequence_record.csv"


def arguments(folder, **changes):
    paths = {
        "config": CASES / "datasheet_tical.toml",
        "run": folder / "run",
        "core-run": folder / "core_run",
        "feedback-run": folder / "feedback_run",
        "prediction": folder / "prediction.json",
        "technique-record": folder / "technique_record.csv",
        "crossings": folder / "crossings",
        "crossings-config": folder / "crossings.toml",
        "im3-record": folder / "im3_record.csv",
        "rx-blockers-record": folder / "rx_blockers_record.csv",
        "rx-image-record": folder / "rx_image_record.csv",
        "rx-fullscale-record": folder / "rx_fullscale_record.csv",
        "rx-sequence-record": folder / "rx_sequence_record.csv",
        "layout": ROOT / "doc" / "tical_core.png",
        "feedback-layout": CASES / "datasheet_feedback_layout.png",
        "readme": ROOT / "README.md",
        "top": ROOT / "cells" / "tical.spice",
        "rx-top": ROOT / "cells" / "tical_rx.spice",
        "supply": ROOT / "benches" / "supply.inc",
        "out": folder / "doc",
    }
    paths.update(changes)
    return [word for key, value in paths.items() for word in (f"--{key}", str(value))]


def copy_inputs(folder):
    shutil.copytree(CASES / "datasheet_run", folder / "run")
    shutil.copytree(CASES / "datasheet_core_run", folder / "core_run")
    shutil.copytree(CASES / "datasheet_feedback_run", folder / "feedback_run")
    shutil.copytree(CASES / "datasheet_crossings", folder / "crossings")
    shutil.copy(CASES / "datasheet_crossings.toml", folder / "crossings.toml")
    shutil.copy(CASES / "datasheet_technique_record.csv", folder / "technique_record.csv")
    shutil.copy(CASES / "datasheet_prediction.json", folder / "prediction.json")
    shutil.copy(CASES / "datasheet_im3_record.csv", folder / "im3_record.csv")
    for record in RX_RECORDS + [SEQUENCE_RECORD]:
        shutil.copy(CASES / f"datasheet_{record}", folder / record)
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
    monkeypatch.setattr(datasheet_plots, "save", lambda figure, path, *gridded: datasheet_plots.plt.close(figure))
    return copy_inputs(tmp_path)


def spec_rows():
    limits = tomllib.loads((CASES / "datasheet_limits.toml").read_text())
    config = tomllib.loads((CASES / "datasheet_tical.toml").read_text())
    return limits["spec"] + config["spec"]


def section(text, heading):
    return text.split(f"\n{heading}\n")[1].split("\n## ")[0]


def code_lines(folder):
    """The gain-step table's line of each code, by code."""
    text = section((folder / "datasheet.md").read_text(), "## Gain step")
    return {line.split(" | ")[0].removeprefix("| "): line for line in text.split("\n") if line[:4] in
            ("| 0 ", "| 1 ", "| 2 ", "| 3 ")}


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


def test_technique_tables_read_the_record_and_the_prediction(written):
    text = (written / "datasheet.md").read_text()
    assert "| layout-aware | 24 x 4.835 um, L 0.5 um | 23.2 | 106.1 | 107.7 | 118.1 | 120.7 | 8.25 | 8.38 |" in text
    assert "| core model | 32 x 3.625 um, L 0.5 um | 18.3 | 106.3 | 111.8 | 118.3 | 125.0 | 8.26 | 8.35 |" in text
    # layout loss: predicted drawn minus predicted schematic, measured extracted minus schematic
    assert "| layout-aware | 6.00 | 6.10 | 6.00 | 6.00 |" in text
    assert "| core model | 6.00 | 10.00 | 5.90 | 10.10 |" in text
    assert "| pair device, 24 fingers | 8.00 / 8.20 (-2%) | 8.70 / 9.10 (-4%) | 9.20 / 7.70 (+19%) |" in text


def test_technique_record_as_make_technique_writes_it(inputs):
    def result(rg, schematic, drawn, ac_schematic, extracted):
        return {"arrangement": {"length": 0.5, "finger_width": 4.835, "fingers": 24}, "rg": rg,
                "predicted": {corner: {"schematic": schematic, "device": schematic, "drawn": drawn,
                                       "wiring_from": "build/extracted/tical_core_merged.spice", "gm2_ms": 9.8}
                              for corner in technique.CORNERS},
                "schematic": {corner: ac_schematic for corner in technique.CORNERS},
                "extracted": {corner: extracted for corner in technique.CORNERS},
                "noise": 8.2, "noise_with_rg": 8.4}

    path = inputs / "technique_record.csv"
    technique.write_record({"layout-aware": result(23.2, 100.0, 106.5, 101.0, 103.0),
                            "core model": result(18.3, 100.0, 104.0, 101.0, 109.0)}, path)
    assert path.read_text().startswith("# generated by make technique (flow.technique)")
    datasheet.main(arguments(inputs))
    text = (inputs / "doc" / "datasheet.md").read_text()
    assert "| layout-aware | 6.50 | 2.00 | 6.50 | 2.00 |" in text
    assert "| core model | 4.00 | 8.00 | 4.00 | 8.00 |" in text


def test_att_pins_are_described(written):
    text = (written / "datasheet.md").read_text()
    assert "| `att0` | input | gain code, low bit, static CMOS (code = 2 att1 + att0) |" in text
    assert "| `att1` | input | gain code, high bit, static CMOS. Code n lowers the transimpedance by 6n dB" in text


# gain step

def test_gain_step_table_gives_each_code_with_its_worst_corner(written):
    lines = code_lines(written)
    # steps from the zt figures of the post logs: tt 6.04, 6.03, 5.98 and ss_hot 5.98, 6.06, 6.05
    assert lines["0"] == ("| 0 | 66.02 (tt) to 66.84 (ss_hot) | 5.98 (ss_hot) to 6.04 (tt) | 0.04 (tt) "
                          "| 21.91 (ss_hot) | 81.56 (ss_hot) | 49.35 (ss_hot) | 57.83 (ss_hot) | -62.4 (tt) "
                          "| 9.068 (ss_hot) | 7.52 at tt, 7.52 (tt) |")
    assert lines["1"] == ("| 1 | 59.98 (tt) to 60.86 (ss_hot) | 6.03 (tt) to 6.06 (ss_hot) | 0.06 (ss_hot) "
                          "| 29.89 (ss_hot) | 55.4 (ss_hot) | 56.1 (ss_hot) | 57.3 (ss_hot) | -61.3 (ss_hot) "
                          "| 11.4 (tt) | 7.52 at tt, 7.52 (tt) |")
    assert lines["2"] == ("| 2 | 53.95 (tt) to 54.8 (ss_hot) | 5.98 (tt) to 6.05 (ss_hot) | 0.05 (ss_hot) "
                          "| 64.84 (ss_hot) | 39.5 (tt) | 60.4 (ss_hot) | 56.6 (ss_hot) | -64.2 (tt) | 16.2 (ss_hot) "
                          "| 7.53 at tt, 7.9 (ss_hot) |")
    assert lines["3"] == ("| 3 | 47.97 (tt) to 48.75 (ss_hot) | none | none | 129.6 (ss_hot) | 22.6 (ss_hot) "
                          "| 61.7 (tt) | 57.2 (tt) | -57.4 (tt) | 26.2 (ss_hot) | 11.8 at tt, 11.8 (tt) |")


def test_gain_step_sources_name_bench_and_netlist(written):
    text = section((written / "datasheet.md").read_text(), "## Gain step")
    noise = "step testbench, `in_N_pa`"
    assert f"| input noise at 1 MHz (pA/rtHz) | {noise} | {noise} | {EXTRACTED} |" in text
    assert (f"| bandwidth (MHz) | row `bandwidth`, ac testbench | row `bandwidth_codes`, ac testbench | {EXTRACTED} |"
            in text)
    assert "![Transimpedance at every code](datasheet_gain_step.png)" in text


def rewrite(path, changes):
    """Every change of a file at once, so that two texts can change places."""
    text = path.read_text()
    assert all(old in text for old in changes)
    path.write_text(re.sub("|".join(map(re.escape, changes)), lambda found: changes[found[0]], text))


@pytest.mark.parametrize("swapped", [False, True])
def test_gain_step_worst_follows_its_corner(inputs, swapped):
    if swapped:
        # the post logs of the two corners change places, and with them the gain_step figures
        step = inputs / "run" / "spec" / "step"
        tt, hot = (step / corner / "post.log" for corner in ("tt", "ss_hot"))
        tt_text, hot_text = tt.read_text(), hot.read_text()
        tt.write_text(hot_text)
        hot.write_text(tt_text)
        spec = inputs / "run" / "spec"
        rewrite(spec / "values.csv", {"gain_step,tt,0.04": "gain_step,tt,0.06",
                                      "gain_step,ss_hot,0.06": "gain_step,ss_hot,0.04",
                                      "phase_margin_codes,tt code=2,63.5": "phase_margin_codes,tt code=2,60.4",
                                      "phase_margin_codes,ss_hot code=2,60.4": "phase_margin_codes,ss_hot code=2,63.5"})
        rewrite(spec / "table.md", {"| 0.06 | dB | ss_hot | 0.04 |": "| 0.06 | dB | tt | 0.04 |"})
    assert datasheet.main(arguments(inputs)) == 0
    lines = code_lines(inputs / "doc")
    near, far = ("ss_hot", "tt") if swapped else ("tt", "ss_hot")
    assert f"| 0 | 66.02 ({near}) to 66.84 ({far}) | 5.98 ({far}) to 6.04 ({near}) | 0.04 ({near}) |" in lines["0"]
    assert f"| 11.4 ({near}) | {6.8 if swapped else 7.52} at tt, 7.52 ({near}) |" in lines["1"]
    assert f"| 16.2 ({far}) | {7.9 if swapped else 7.53} at tt, 7.9 ({far}) |" in lines["2"]
    assert f"| 60.4 ({far}) |" in lines["2"]
    if swapped:
        assert lines["3"].endswith("| 10.4 at tt, 11.8 (ss_hot) |")


def test_code_places_as_signoff_sim_at_names_them(inputs, written):
    """signoff sim --at names a place 'tt code=1.0' and its folder tt_code_1.0."""
    spec = inputs / "run" / "spec"
    for name in ("values.csv", "table.md"):
        path = spec / name
        path.write_text(re.sub(r"code=(\d)", r"code=\1.0", path.read_text()))
    for folder in sorted(spec.glob("*/*_code_?")):
        folder.rename(folder.with_name(folder.name + ".0"))
    assert datasheet.main(arguments(inputs)) == 0
    assert code_lines(inputs / "doc") == code_lines(written)


def test_missing_code_folder_fails_naming_it(inputs, capsys):
    folder = inputs / "run" / "spec" / "ac" / "ss_hot_code_3"
    shutil.rmtree(folder)
    assert datasheet.main(arguments(inputs)) == 1
    assert str(folder) in capsys.readouterr().err
    assert "### Transimpedance at every code\n\n**Not available:** " in (inputs / "doc" / "datasheet.md").read_text()


# receiver

def rx_ports():
    line = next(line for line in (ROOT / "cells" / "tical_rx.spice").read_text().split("\n")
                if line.startswith(".subckt tical_rx "))
    return line.split()[2:]


def test_receiver_section_lists_every_rx_row_and_pin(written):
    text = section((written / "datasheet.md").read_text(), "## Receiver")
    assert "8 nfet_01v8_lvt switches of `tical_mixer` (32/0.15 um)" in text
    assert "1.222 vcm" in text and "gain code 0" in text
    for port in rx_ports():
        assert len([line for line in text.split("\n") if line.startswith(f"| `{port}` | ")]) == 1, port
    names = [row["name"] for row in spec_rows() if row["name"].startswith("rx_")]
    assert len(names) == 5
    for name in names:
        count = 0 if name == "rx_startup_oxide" else 1
        assert len([line for line in text.split("\n") if line.startswith(f"| `{name}` | ")]) == count, name
    assert ("| `rx_conversion` | at least 55.5, at most 61.5 | 58.93 | 57.21 (ss_cold), range 57.21 to 58.93 | dBohm "
            f"| {EXTRACTED} |") in text
    assert f"| `rx_noise_estimate` | no limit | 3.12 | 2.74 (ss_cold) to 3.12 (tt) | pA/rtHz | {EXTRACTED} |" in text


def test_limitless_row_is_printed_with_its_range(written):
    text = section((written / "datasheet.md").read_text(), "## Electrical characteristics")
    line = next(line for line in text.split("\n") if line.startswith("| `rx_noise_estimate`:"))
    assert "| no limit | 3.12 | 2.74 (ss_cold) to 3.12 (tt) | pA/rtHz |" in line
    assert "Rg not in it" not in line
    assert "rx_noise_estimate` is short" not in text


def test_receiver_records_are_summed_up(written):
    text = section((written / "datasheet.md").read_text(), "## Receiver")
    assert "`make rx-record`" in text and "transistor-level TIAs and the extracted core" in text
    assert "IM3 of the blockers is at worst -63.92 dBc, at ss_hot, against at most -60 dBc." in text
    assert "| ss_hot | -63.92 | -64.32 | 138.6 | pass |" in text
    assert "| fs_hot |  |  |  | failed: no run folder |" in text
    assert ("The worst image rejection is 40.94 dB, in sample 3 at the 20 MHz tone, against at least 30 dB (pass)."
            in text)
    assert "| 3 | 0.048 | 90.83 | 42.21 | 0.052 | 90.97 | 40.94 |  |" in text
    assert "| ss_hot | 0 | -53.62 | pass | 880.4 (extrapolated) |" in text
    assert "| ss_hot | 2 | not judged |  | 1513 |" in text
    assert "| ss_cold | 3 | not judged |  | failed: fewer than two levels measured |" in text
    assert text.count("(extrapolated)") == 5


def test_gate_plot_names_its_netlist(written):
    text = section((written / "datasheet.md").read_text(), "## Receiver")
    assert "![LO gates](datasheet_rx_gates.png)" in text
    assert f"at tt and ss_cold, from the sign-off run ({EXTRACTED})." in text
    assert "dashed line, vcm + 0.6 V" in text and "dotted line, vcm + 0.5 V" in text


def test_rx_port_without_description_is_named(inputs, capsys):
    cells = inputs / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "tical_mixer.spice", cells)
    top = cells / "tical_rx.spice"
    text = (ROOT / "cells" / "tical_rx.spice").read_text()
    top.write_text(text.replace(" vdd_lo vss_lo\n", " vdd_lo vss_lo lo_test\n", 1))
    assert datasheet.main(arguments(inputs, **{"rx-top": top})) == 1
    assert f"{top}: port lo_test of tical_rx has no description" in capsys.readouterr().err


def test_failed_image_runs_are_said(inputs):
    path = inputs / "rx_image_record.csv"
    rewrite(path, {"3,0.0480,90.8300,42.2113,0.0520,90.9700,40.9357,": "3,,,,,,,failed: no run folder",
                   "worst,,,,,,40.9357,pass": "worst,,,,,,,failed: the samples do not differ"})
    assert datasheet.main(arguments(inputs)) == 0
    text = section((inputs / "doc" / "datasheet.md").read_text(), "## Receiver")
    assert "The record gives no worst figure (failed: the samples do not differ)." in text
    assert "| 3 |  |  |  |  |  |  | failed: no run folder |" in text


@pytest.mark.parametrize("record", RX_RECORDS)
def test_missing_rx_record_leaves_the_rest_of_the_section(inputs, record):
    (inputs / record).unlink()
    assert datasheet.main(arguments(inputs)) == 1
    text = section((inputs / "doc" / "datasheet.md").read_text(), "## Receiver")
    assert f"**Not available:** {inputs / record}: can't read it" in text
    assert "| `rx_on_time` | at least 20, at most 27 |" in text
    assert text.count("**Not available:**") == 1


# modes

def test_modes_section_gives_the_rows_the_record_and_the_plot(written):
    text = section((written / "datasheet.md").read_text(), "## Modes")
    for name in ("off_current", "wakeup", "rx_startup_oxide"):
        assert f"| `{name}` |" in text
    assert "The largest oxide voltage is 1.803 V, at tt (after en falls)." in text
    assert "| ss_cold | en cycle | after en rises | 1.699 | 0.455 | pass |" in text
    assert "![Power-up of the receiver](datasheet_rx_powerup.png)" in text
    assert (written / "datasheet_rx_powerup.png").stat().st_size > 0


@pytest.mark.parametrize("swapped", [False, True])
def test_sequence_worst_follows_its_row(inputs, swapped):
    path = inputs / SEQUENCE_RECORD
    if swapped:
        rewrite(path, {"en_low,1.803": "en_low,1.712", "en_low,1.712": "en_low,1.803"})
    assert datasheet.main(arguments(inputs)) == 0
    text = section((inputs / "doc" / "datasheet.md").read_text(), "## Modes")
    where = "ss_cold (after en falls)" if swapped else "tt (after en falls)"
    assert f"The largest oxide voltage is 1.803 V, at {where}." in text


@pytest.mark.parametrize("change", [{"en_high,1.744": "en_high,high"}, {"powerup,1.701": "warmup,1.701"},
                                    {"1.98,1,pass\ntt,rx_sequence_powerup,en_high": "1.98,1,maybe\ntt,rx_sequence_powerup,en_high"}])
def test_garbled_sequence_record_fails(inputs, change):
    rewrite(inputs / SEQUENCE_RECORD, change)
    assert datasheet.main(arguments(inputs)) == 1
    text = section((inputs / "doc" / "datasheet.md").read_text(), "## Modes")
    assert text.count("**Not available:**") == 1


def test_missing_sequence_record_fails(inputs):
    (inputs / SEQUENCE_RECORD).unlink()
    assert datasheet.main(arguments(inputs)) == 1
    text = section((inputs / "doc" / "datasheet.md").read_text(), "## Modes")
    assert f"**Not available:** {inputs / SEQUENCE_RECORD}: can't read it" in text
    assert "| `wakeup` | at most 1 |" in text


# drawn feedback networks

def test_drawn_feedback_section(written):
    text = section((written / "datasheet.md").read_text(), "## Drawn feedback networks")
    assert "`signoff/tical_feedback.toml`, whose last `signoff run` ended SIGNOFF PASS" in text
    assert ("| largest error of the 6 dB steps with the extracted feedback networks | at most 0.5 dB "
            "| 0.0512 (ss_cold) | met |") in text
    assert "| `tical_feedback.area_um2` | 48287 |" in text
    assert "| `tical_feedback.wiring_fF` | 412.46 |" in text
    assert "spec.feedback_step" not in text
    assert "| capacitance extraction | pass |" in text
    assert "datasheet_feedback_layout.png)" in (written / "datasheet.md").read_text()


def test_missing_feedback_report_named(inputs, capsys):
    path = inputs / "feedback_run" / "report.json"
    path.unlink()
    assert datasheet.main(arguments(inputs)) == 1
    assert str(path) in capsys.readouterr().err
    text = (inputs / "doc" / "datasheet.md").read_text()
    assert "## Drawn feedback networks\n\n**Not available:** " + str(path) in text


# supply power over the crossings

@pytest.mark.parametrize("swapped", [False, True])
def test_highest_crossing_power_is_picked(inputs, swapped):
    folder = inputs / "crossings" / "spec" / "startup"
    if swapped:
        cold, hot = (folder / name / "post.log" for name in ("fs_cold_high", "ff_hot_low"))
        cold_text, hot_text = cold.read_text(), hot.read_text()
        cold.write_text(hot_text)
        hot.write_text(cold_text)
    datasheet.main(arguments(inputs))
    text = (inputs / "doc" / "datasheet.md").read_text()
    assert "The supply power is 7.56 mW at typical (tt), where the specification limits it to 9 mW." in text
    if swapped:
        assert "highest at ff_hot_low with 9.09 mW (ff, 1.62 V, 85 C)" in text
        assert "| fs_cold_high | fs | 1.98 | -40 | low | low | 8.12 |" in text
    else:
        assert "highest at fs_cold_high with 9.09 mW (fs, 1.98 V, -40 C)" in text
        assert "| ff_hot_low | ff | 1.62 | 85 | low | low | 8.12 |" in text


def test_missing_crossings_folder_fails(inputs, capsys):
    shutil.rmtree(inputs / "crossings")
    assert datasheet.main(arguments(inputs)) == 1
    assert "crossings" in capsys.readouterr().err
    text = (inputs / "doc" / "datasheet.md").read_text()
    assert "## Supply power\n\n**Not available:** " + str(inputs / "crossings") in text


def test_plots_are_small_and_embedded(written):
    text = (written / "datasheet.md").read_text()
    plots = sorted(written.glob("*.png"))
    assert [plot.name for plot in plots] == [f"datasheet_{name}.png" for name in
                                             ("ac", "gain_step", "im3", "loop", "model", "noise", "rx_gates",
                                              "rx_powerup", "startup")]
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
    "run/spec/step/ss_hot/post.log",
    "run/spec/ac/tt_code_2/ac.dat",
    "run/spec/fullscale/ss_hot_code_0/cells.spice",
    "feedback_run/report.json",
    "feedback_run/spec/table.md",
    "prediction.json",
    "technique_record.csv",
    "crossings.toml",
    "crossings/spec/startup/ff_hot_low/post.log",
    "im3_record.csv",
    "rx_blockers_record.csv",
    "rx_image_record.csv",
    "rx_fullscale_record.csv",
    "run/spec/rx/ss_cold/rx.dat",
    "run/spec/rx_noise/tt/cells.spice",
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
    ("technique_record.csv", ",106.30,", ",106.3O,", "not a number"),
    ("technique_record.csv", "core model,", "core,", "searches"),
    ("crossings/spec/startup/fs_cold_high/post.log", "power_mw = 9.09", "power_mw = 9,09", "not a number"),
    ("crossings/spec/startup/ff_hot_low/post.log", "power_mw = 8.12", "power = 8.12", "no value for power_mw"),
    ("crossings.toml", "process = \"ff\"", "", "lacks its name, process"),
    ("run/spec/step/tt/post.log", "in_2_pa = 15.2", "in_2 = 15.2", "no value for in_2_pa"),
    ("run/spec/step/tt/post.log", "zt_2_db = 53.9458", "zt_2_db = 54.9458", "values.csv holds 0.04"),
    ("run/spec/values.csv", "bandwidth_codes,ss_hot code=2,", "bandwidth_codes,ss_hot code=5,",
     "no value of row bandwidth_codes at ss_hot code=2"),
    ("run/spec/values.csv", "fullscale_hd3,tt code=0,", "fullscale_hd3,tt,",
     "no value of row fullscale_hd3 at tt code=0"),
    ("feedback_run/report.json", '"pex"', '"extraction"', "no status of check pex"),
    ("feedback_run/report.json", '"tical_feedback.wiring_fF"', '"wiring_fF"', "no figure tical_feedback.wiring_fF"),
    ("feedback_run/spec/table.md", "| 0.0512 |", "| 0.05l2 |", "not a number"),
    ("run/spec/rx/tt/rx.dat", "v(xrx.g2)", "v(xrx.g5)", "no column v(xrx.g2)"),
    ("rx_blockers_record.csv", "ss_hot,-63.920,", "ss_hot,-63.9 20,", "not a number"),
    ("rx_blockers_record.csv", ",-60,pass\nss_hot", ",-55,pass\nss_hot", "judged against -55 dBc"),
    ("rx_blockers_record.csv", "im3_q_dbc,im3_dbc", "im3_dbc,im3_q_dbc", "header"),
    ("rx_image_record.csv", "worst,,,,,,40.9357,pass", "worst,,,,,,42.2113,pass", "samples' least is 40.9357"),
    ("rx_image_record.csv", "worst,", "least,", "not the worst of the samples"),
    ("rx_image_record.csv", "58.2185,", "58.2185,ok", "status 'ok' of row 4"),
    ("rx_fullscale_record.csv", "ss_hot,1,at_0.4V,", "ss_hot,1,at_0.5V,", "kind 'at_0.5V'"),
    ("rx_fullscale_record.csv", "ss_hot,2,at_-40dBc,1512.7,", "ss_hot,2,at_-40dBc,15l2.7,", "not a number"),
    ("rx_fullscale_record.csv", "ss_cold,0,at_0.4V,438.4,0.4,-56.080,interpolated,pass\n", "",
     "no at_0.4V row of ss_cold at code 0"),
    ("rx_fullscale_record.csv", "-40,extrapolated,printed\nss_hot,1", "-40,guessed,printed\nss_hot,1",
     "found by 'guessed'"),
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
