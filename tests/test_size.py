"""Tests of the sizing arithmetic and the generated pair netlist."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import gmid, size
from flow.spice import ToolError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_junction_areas_follow_finger_count():
    areas = gmid.junctions(39.0, 8)
    assert areas["ad"] == pytest.approx(4 * 39.0 / 8 * 0.29)
    assert areas["as"] == pytest.approx(5 * 39.0 / 8 * 0.29)
    assert areas["pd"] == pytest.approx(2 * 4 * (39.0 / 8 + 0.29))
    odd = gmid.junctions(6.0, 3)
    assert odd["ad"] == pytest.approx(2 * 2.0 * 0.29)
    assert odd["as"] == pytest.approx(2 * 2.0 * 0.29)


def test_arrangements_stay_in_model_range():
    found = size.arrangements(0.25, 39.0)
    assert found
    for arrangement in found:
        assert arrangement.fingers % 2 == 0
        assert size.MIN_FINGER_WIDTH <= arrangement.finger_width <= size.MAX_FINGER_WIDTH
        assert arrangement.width == pytest.approx(39.0, abs=0.2)
    assert size.arrangements(0.25, 0.5) == []


def test_corners_read_from_limits():
    names = {corner.name: corner for corner in gmid.corners(ROOT / "signoff" / "tical.limits.toml")}
    assert set(names) == {"tt", "ss_cold", "ss_hot", "ff_cold", "fs_hot"}
    assert names["ss_hot"].temp == 85 and names["ss_hot"].cap == "high"
    assert names["ff_cold"].res == "low"
    assert names["fs_hot"].process == "fs" and names["fs_hot"].vdd == 1.98 and names["fs_hot"].res == "high"


def test_corner_without_temperature_fails():
    with pytest.raises(ToolError, match="ss_hot has no temp"):
        gmid.corners(CASES / "corners_missing_temp.toml")


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(ToolError, match="nothing.toml"):
        gmid.corners(tmp_path / "nothing.toml")


def test_missing_fit_output_fails(tmp_path):
    with pytest.raises(ToolError, match="coefficients.json"):
        size.load_coefficients(tmp_path / "coefficients.json")


def test_garbled_fit_output_fails(tmp_path):
    path = tmp_path / "coefficients.json"
    path.write_text('{"coefficients_ff_per_um": {"k1_cgd": 0.1}}')
    with pytest.raises(ToolError, match="unreadable"):
        size.load_coefficients(path)


def test_size_writes_same_netlist_twice(tmp_path):
    """Full run: needs ngspice, the kit and build/fit/coefficients.json from make fit."""
    if shutil.which("ngspice") is None:
        raise ToolError("ngspice not found on PATH; this test needs it")
    outputs = []
    for _ in range(2):
        subprocess.run([sys.executable, "-m", "flow.size"], cwd=ROOT, check=True, capture_output=True)
        outputs.append((ROOT / size.NETLIST).read_bytes())
    assert outputs[0] == outputs[1]
    text = outputs[0].decode()
    lines = text.splitlines()
    assert lines[0].startswith("*") and "make size" in lines[0] and "flow.size" in lines[0]
    assert ".subckt tical_pair inp inn dp dn tail vbcn vss" in lines
    patterns = {
        "xin_p": r"xin_p mp inp tail vss sky130_fd_pr__nfet_01v8_lvt ",
        "xin_n": r"xin_n mn inn tail vss sky130_fd_pr__nfet_01v8_lvt ",
        "xcas_p": r"xcas_p dp vbcn mp vss sky130_fd_pr__nfet_01v8_lvt ",
        "xcas_n": r"xcas_n dn vbcn mn vss sky130_fd_pr__nfet_01v8_lvt ",
    }
    for name, pattern in patterns.items():
        line = next(l for l in lines if l.startswith(name + " "))
        assert re.match(pattern, line), line
        for key in ("L", "W", "nf", "ad", "as", "pd", "ps"):
            assert re.search(rf"\b{key}=[0-9.]+", line), (name, key)
        width = float(re.search(r"\bW=([0-9.]+)", line).group(1))
        fingers = int(re.search(r"\bnf=([0-9]+)", line).group(1))
        assert width / fingers >= 0.42
    # the pair is drawn, so its wiring comes from the extraction and not from estimates
    assert not re.search(r"(?m)^c\S* ", text)


def test_gate_noise_is_4ktrg_of_both_gates():
    # 100 ohm at 358 K: sqrt(2 * 4 * 1.38e-23 * 358 * 100) = 1.99 nV/rtHz
    assert size.gate_noise(100.0) == pytest.approx(1.988e-9, rel=1e-3)
    assert size.gate_noise(400.0) == pytest.approx(2 * size.gate_noise(100.0), rel=1e-9)


def test_tail_headroom_limit_at_ss_cold():
    # 0.715 V leaves the tail 0.185 V; 0.771 V (L 0.25 um) leaves only 0.129 V
    assert size.tail_keeps_headroom(0.715)
    assert not size.tail_keeps_headroom(0.771)
    assert size.tail_keeps_headroom(size.VCM - size.TAIL_VDS_MIN)
    assert not size.tail_keeps_headroom(size.VCM - size.TAIL_VDS_MIN + 0.005)
