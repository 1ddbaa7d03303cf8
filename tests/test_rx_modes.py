import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import post_rx_bias  # noqa: E402
import post_rx_off  # noqa: E402
import post_rx_startup  # noqa: E402
from measure import MeasureError  # noqa: E402

LO_PERIOD = 1 / 2.4e9


def write_table(path, columns):
    """A wrdata file with a header of vector names; a complex column takes two columns of one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


# gate bias loop

def bias_run(folder, gain=1000.0, pole=10e3, second_pole=20e6):
    """Probe data of a loop gain T with two poles, as an ideal driving side of zero impedance gives it.

    With 1 V injected, vlo_s reads 1 / (1 + T) and vlo -T / (1 + T); the injected current all flows into
    the driving side, which a probe current a hair under 1 stands in for.
    """
    freq = np.logspace(3, 10, 141)
    loop_gain = gain / ((1 + 1j * freq / pole) * (1 + 1j * freq / second_pole))
    write_table(folder / "bias_voltage.dat", {"frequency": freq, "v(vlo)": -loop_gain / (1 + loop_gain),
                                              "v(vlo_s)": 1 / (1 + loop_gain)})
    write_table(folder / "bias_current.dat", {"frequency": freq, "vprobe_lo#branch": np.full(freq.shape, 1 - 1e-9, complex)})
    (folder / "level.txt").write_text("vlo_above_vcm = 0.1985\n")
    return freq, loop_gain


def test_bias_loop_margin_and_crossover(tmp_path):
    bias_run(tmp_path)
    figures = post_rx_bias.compute(tmp_path)
    # |T| = 1 where f^2 (1 + f^2 / 20 MHz^2) = (1000 * 10 kHz)^2, near 9.10 MHz
    crossover = 20e6 * math.sqrt((math.sqrt(1 + 4 * (1e7 / 20e6) ** 2) - 1) / 2)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    margin = 180 - math.degrees(math.atan(crossover / 10e3) + math.atan(crossover / 20e6))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    # at the sweep's 1 kHz, a tenth of the first pole
    assert figures["dc_gain_db"] == pytest.approx(60 - 10 * math.log10(1.01), abs=1e-3)
    assert figures["vlo_above_vcm_mv"] == pytest.approx(198.5)


def test_bias_loop_crossover_is_the_first_downward_one():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    assert post_rx_bias.crossover(freq, np.array([100, 10, 0.1, 2, 0.5])) == pytest.approx(math.sqrt(1e4 * 1e5))
    assert post_rx_bias.crossover(freq, np.array([0.5, 0.4, 0.3, 0.2, 0.1])) == 0.0


@pytest.mark.parametrize("name, says", [
    ("bias_voltage.dat", r"bias_voltage\.dat.*can't read"),
    ("bias_current.dat", r"bias_current\.dat.*can't read"),
    ("level.txt", r"level\.txt.*can't read"),
])
def test_bias_loop_missing_input_fails(tmp_path, name, says):
    bias_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=says):
        post_rx_bias.compute(tmp_path)


def test_bias_loop_sweeps_must_agree(tmp_path):
    bias_run(tmp_path)
    text = (tmp_path / "bias_current.dat").read_text().split("\n")
    (tmp_path / "bias_current.dat").write_text("\n".join(text[:-10]) + "\n")
    with pytest.raises(MeasureError, match="frequencies differ"):
        post_rx_bias.compute(tmp_path)


# start-up

STARTUP_RUN = """\
* rx_startup bench run
xrx rfp rfn lo0 lo1 lo2 lo3 att0 att1 en vcm iref iref_q iref_lo outip outin outqp outqn vdd_tia vss_chip vdd_lo vss_lo tical_rx
.subckt tical_rx rfp rfn lo0 lo1 lo2 lo3 att0 att1 en vcm iref_i iref_q iref_lo outip outin outqp outqn vdd vss vdd_lo vss_lo
xmixer rfp rfn g0 g1 g2 g3 ip in qp qn vss tical_mixer
.ends tical_rx
.subckt tical_mixer rfp rfn g0 g1 g2 g3 ip in qp qn vss
xsw0_p rfp g0 ip vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
xsw0_n rfn g0 in vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
xsw1_p rfp g1 qp vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
xsw1_n rfn g1 qn vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
xsw2_p rfp g2 in vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
xsw2_n rfn g2 ip vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
xsw3_p rfp g3 qn vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
xsw3_n rfn g3 qp vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
.ends tical_mixer
"""


def startup_run(folder, settle=150e-9, spike=None, run_end=300e-9):
    """The mixer nodes rise with the 20 ns ramp and overshoot, then fall to vcm at settle.

    Every gate sits at 1.0 V but g2, which steps to 2.9 V for 1 ns at 200 ns. spike = (node, volts)
    puts a 1 ns dip of that size on one channel node at 250 ns.
    """
    time = np.linspace(0, run_end, 30001)
    vcm = 0.9 * np.clip(time / 20e-9, 0, 1)
    common_mode = np.where(time < settle, 1.5 * np.clip(time / 20e-9, 0, 1), 0.9)
    columns = {"time": time, "v(vcm_bench)": vcm, "v(xrx.vlo)": common_mode * 1.2}
    for node in ["ip", "in", "qp", "qn"]:
        columns[f"v(xrx.{node})"] = common_mode.copy()
    columns["v(xrx.in)"] = common_mode + 0.02
    columns["v(xrx.ip)"] = common_mode - 0.02
    for phase in range(4):
        columns[f"v(xrx.g{phase})"] = np.full_like(time, 1.0)
    columns["v(xrx.g2)"] = np.where((time > 200e-9) & (time < 201e-9), 2.9, 1.0)
    columns["v(rfp)"] = common_mode.copy()
    columns["v(rfn)"] = common_mode.copy()
    if spike:
        node, volts = spike
        columns[node] = columns[node] - np.where((time > 250e-9) & (time < 251e-9), volts, 0.0)
    write_table(folder / "rx_startup.dat", columns)
    (folder / "levels.txt").write_text(f"vdd_level = 1.8\nvcm_level = 0.9\nramp_end = 2e-08\nrun_end = {run_end}\n")
    (folder / "run.sp").write_text(STARTUP_RUN)
    (folder / "cells.spice").write_text("")


def test_startup_figures(tmp_path):
    startup_run(tmp_path)
    figures = post_rx_startup.compute(tmp_path)
    # g2 at 2.9 V against ip, which sits 20 mV under the common mode of 0.9 V then
    assert figures["oxide_v"] == pytest.approx(2.9 - 0.88, abs=1e-6)
    assert 200 <= figures["oxide_at_ns"] <= 201
    assert figures["cm_ready_ns"] == pytest.approx(150, abs=0.02)
    assert figures["vlo_above_cm_mv"] == pytest.approx(0.2 * 900, abs=0.5)


@pytest.mark.parametrize("node", ["v(xrx.qn)", "v(rfn)"])
def test_startup_oxide_takes_the_worst_moment_and_terminal(tmp_path, node):
    # a later dip of 1.6 V on one terminal gives 1.0 - (0.9 - 1.6) = 1.7 V against gates at 1.0 V, under
    # the 2.02 V of g2 at 200 ns; a dip of 2.5 V gives 2.6 V, over it
    startup_run(tmp_path, spike=(node, 1.6))
    figures = post_rx_startup.compute(tmp_path)
    assert figures["oxide_v"] == pytest.approx(2.02, abs=1e-6)
    assert 200 <= figures["oxide_at_ns"] <= 201
    startup_run(tmp_path, spike=(node, 2.5))
    figures = post_rx_startup.compute(tmp_path)
    assert figures["oxide_v"] == pytest.approx(2.6, abs=1e-6)
    assert 250 <= figures["oxide_at_ns"] <= 251


def test_startup_that_never_settles_reads_the_run(tmp_path):
    startup_run(tmp_path, settle=1.0)
    assert post_rx_startup.compute(tmp_path)["cm_ready_ns"] == pytest.approx(300, abs=1e-6)


def test_common_mode_ready_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    nodes = [0.9 + 0.5 * np.exp(-time / 100e-9), 0.9 + 0.3 * np.exp(-time / 100e-9)]
    # the average, 0.9 + 0.4 exp(-t / 100 ns), comes within 0.1 V at 100 ln 4 ns
    assert post_rx_startup.common_mode_ready(time, nodes, 0.9) == pytest.approx(100e-9 * math.log(4), rel=1e-3)


@pytest.mark.parametrize("name, edit, says", [
    ("rx_startup.dat", None, r"rx_startup\.dat.*can't read"),
    ("levels.txt", None, r"levels\.txt.*can't read"),
    ("run.sp", None, r"run\.sp.*can't read"),
    ("rx_startup.dat", lambda text: text.replace("v(xrx.qp)", "v(xrx.qq)", 1), r"no column v\(xrx\.qp\)"),
    ("levels.txt", lambda text: text.replace("run_end = ", "run_end = x"), r"levels\.txt.*not a number"),
    ("levels.txt", lambda text: text.replace("3e-07", "4e-07"), "before 4e-07"),
])
def test_startup_missing_or_garbled_fails(tmp_path, name, edit, says):
    startup_run(tmp_path)
    path = tmp_path / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=says):
        post_rx_startup.compute(tmp_path)


def test_startup_post_without_data_prints_no_figure(tmp_path):
    done = run_post("post_rx_startup.py", tmp_path)
    assert done.returncode != 0
    assert "levels.txt" in done.stderr
    assert "=" not in done.stdout


# off state

def off_run(folder, vdd_current=60.4e-6, lo_current=-0.2e-6, run_end=20e-9):
    """Currents with a 2.4 GHz ripple of whole periods on top of the given averages; en at 0.01 V."""
    time = np.linspace(0, run_end, 20001)
    ripple = np.sin(2 * math.pi * 2.4e9 * time)
    columns = {
        "time": time,
        "vsense_tia#branch": vdd_current + 50e-6 * ripple,
        "lo_supply_current": lo_current + 1e-3 * ripple,
        "v(en)": np.full_like(time, 0.01),
        "v(xrx.vlo)": np.full_like(time, -0.002),
    }
    for phase in range(4):
        columns[f"v(xrx.g{phase})"] = 0.05 * phase + 0.1 * ripple
    write_table(folder / "rx_off.dat", columns)
    (folder / "levels.txt").write_text(f"vdd_level = 1.8\nrun_end = {run_end}\nreference_current = 6e-05\n")


def test_off_figures(tmp_path):
    off_run(tmp_path)
    figures = post_rx_off.compute(tmp_path)
    assert figures["off_vdd_ua"] == pytest.approx(0.4, abs=1e-3)
    assert figures["off_vdd_lo_ua"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["off_current_ua"] == pytest.approx(0.4, abs=1e-3)
    assert figures["en_max_v"] == pytest.approx(0.01)
    assert figures["vlo_off_mv"] == pytest.approx(2.0)
    assert figures["gate_max_v"] == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("vdd_current, lo_current, worst", [
    (61e-6, 0.3e-6, 1.0),
    (60.3e-6, 2.3e-3, 2300.0),
    (60.3e-6, -0.5e-6, -0.5),
    (59e-6, 0.5e-6, -1.0),
])
def test_off_current_takes_the_larger_either_way(tmp_path, vdd_current, lo_current, worst):
    off_run(tmp_path, vdd_current, lo_current)
    assert post_rx_off.compute(tmp_path)["off_current_ua"] == pytest.approx(worst, abs=1e-3)


def test_larger_magnitude_keeps_its_sign():
    assert post_rx_off.larger_magnitude(0.3, -0.5) == -0.5
    assert post_rx_off.larger_magnitude(-0.5, 0.3) == -0.5
    assert post_rx_off.larger_magnitude(0.7, 0.3) == 0.7
    assert post_rx_off.larger_magnitude(0.3, 0.7) == 0.7


@pytest.mark.parametrize("name, edit, says", [
    ("rx_off.dat", None, r"rx_off\.dat.*can't read"),
    ("levels.txt", None, r"levels\.txt.*can't read"),
    ("rx_off.dat", lambda text: text.replace("lo_supply_current", "lo_current", 1), "no column lo_supply_current"),
    ("levels.txt", lambda text: text.replace("reference_current = 6e-05", ""), "no value for reference_current"),
    ("levels.txt", lambda text: text.replace("2e-08", "3e-08"), "before 3e-08"),
])
def test_off_missing_or_garbled_fails(tmp_path, name, edit, says):
    off_run(tmp_path)
    path = tmp_path / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=says):
        post_rx_off.compute(tmp_path)


def test_off_post_without_data_prints_no_figure(tmp_path):
    done = run_post("post_rx_off.py", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
