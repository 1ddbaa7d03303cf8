import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post_rx_sequence  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_rx_modes import STARTUP_RUN, write_table  # noqa: E402

RUN_END = 100e-9
OUTPUTS = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]


def sequence_run(folder, start_off=1, on_at=10e-9, off_at=60e-9, settled=(30e-9, 40e-9), spikes=None, first=0.0):
    """Mixer nodes at 0.9 V, gates at 1.0 V but for 1 ns spikes, and outputs that drop from vdd to vcm.

    settled gives the moments at which the I and Q outputs reach vcm. spikes maps a gate to (moment, volts).
    first is the run's first sample, a step after 0 s in a run with uic.
    """
    time = np.linspace(first, RUN_END, 20001)
    columns = {"time": time, "v(vcm_bench)": np.full_like(time, 0.9), "v(xrx.vlo)": np.full_like(time, 1.1)}
    for node in ["ip", "in", "qp", "qn"]:
        columns[f"v(xrx.{node})"] = np.full_like(time, 0.9)
    columns["v(rfp)"] = np.full_like(time, 0.9)
    columns["v(rfn)"] = np.full_like(time, 0.9)
    for phase in range(4):
        columns[f"v(xrx.g{phase})"] = np.full_like(time, 1.0)
    for gate, (moment, volts) in (spikes or {}).items():
        columns[gate] = np.where((time > moment) & (time < moment + 1e-9), volts, 1.0)
    for channel, moment in zip(("i", "q"), settled):
        for side in ("p", "n"):
            columns[f"v(out{channel}{side})"] = np.where(time < moment, 1.8, 0.9)
    write_table(folder / "rx_sequence.dat", columns)
    (folder / "levels.txt").write_text(
        f"vdd_level = 1.8\nvcm_level = 0.9\nstart_off = {start_off}\nramp_end = {2e-8 * (1 - start_off)}\n"
        f"off_at = {off_at}\non_at = {on_at}\nrun_end = {RUN_END}\n")
    (folder / "run.sp").write_text(STARTUP_RUN)
    (folder / "cells.spice").write_text("")


def test_en_cycle_phases_and_wake_up(tmp_path):
    spikes = {"v(xrx.g1)": (5e-9, 2.5), "v(xrx.g3)": (50e-9, 2.7), "v(xrx.g0)": (80e-9, 2.2)}
    sequence_run(tmp_path, spikes=spikes)
    figures = post_rx_sequence.compute(tmp_path)
    assert figures["oxide_start_v"] == pytest.approx(1.6, abs=1e-9)
    assert figures["oxide_en_high_v"] == pytest.approx(1.8, abs=1e-9)
    assert figures["oxide_en_low_v"] == pytest.approx(1.3, abs=1e-9)
    assert figures["oxide_worst_v"] == pytest.approx(1.8, abs=1e-9)
    # the later of the two channels, 30 ns after en rises
    assert figures["wake_us"] == pytest.approx(0.030, abs=1e-4)
    assert figures["wake_settled"] == 1


def test_outputs_that_never_settle_read_unsettled(tmp_path):
    sequence_run(tmp_path, off_at=1.0, settled=(30e-9, 2e-7))
    figures = post_rx_sequence.compute(tmp_path)
    assert figures["wake_settled"] == 0
    assert figures["wake_us"] == pytest.approx(0.090, abs=1e-4)


def test_outputs_settled_only_near_the_end_read_unsettled(tmp_path):
    # in tolerance for the last 5 ns of the window, under the 10 ns that settling asks
    sequence_run(tmp_path, off_at=1.0, settled=(30e-9, 95e-9))
    figures = post_rx_sequence.compute(tmp_path)
    assert figures["wake_us"] == pytest.approx(0.085, abs=1e-4)
    assert figures["wake_settled"] == 0


@pytest.mark.parametrize("settled", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_wake_up_takes_the_later_channel(tmp_path, settled):
    sequence_run(tmp_path, settled=settled)
    assert post_rx_sequence.compute(tmp_path)["wake_us"] == pytest.approx(0.035, abs=1e-4)


def test_run_that_ends_before_en_falls(tmp_path):
    sequence_run(tmp_path, off_at=1.0, spikes={"v(xrx.g2)": (90e-9, 2.6)})
    figures = post_rx_sequence.compute(tmp_path)
    assert "oxide_en_low_v" not in figures
    assert figures["oxide_en_high_v"] == pytest.approx(1.7, abs=1e-9)


def test_power_up_phases(tmp_path):
    sequence_run(tmp_path, start_off=0, off_at=50e-9, on_at=70e-9, settled=(30e-9, 30e-9),
                 spikes={"v(xrx.g1)": (60e-9, 2.4)})
    figures = post_rx_sequence.compute(tmp_path)
    assert figures["oxide_en_low_v"] == pytest.approx(1.5, abs=1e-9)
    assert figures["oxide_powerup_v"] == pytest.approx(0.1, abs=1e-9)
    assert figures["powerup_settle_us"] == pytest.approx(0.010, abs=1e-4)


def test_power_up_from_a_first_sample_after_zero(tmp_path):
    sequence_run(tmp_path, start_off=0, off_at=50e-9, on_at=70e-9, settled=(30e-9, 30e-9), first=5e-14,
                 spikes={"v(xrx.g3)": (10e-9, 2.3)})
    figures = post_rx_sequence.compute(tmp_path)
    assert figures["oxide_powerup_v"] == pytest.approx(1.4, abs=1e-9)
    assert figures["oxide_worst_v"] == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("name, edit, says", [
    ("rx_sequence.dat", None, r"rx_sequence\.dat.*can't read"),
    ("levels.txt", None, r"levels\.txt.*can't read"),
    ("rx_sequence.dat", lambda text: text.replace("v(outqn)", "v(outqq)", 1), r"no column v\(outqn\)"),
    ("levels.txt", lambda text: text.replace("on_at = 1e-08", "on_at = 7e-08"), "do not fit"),
    ("levels.txt", lambda text: text.replace("run_end = 1e-07", "run_end = 2e-07"), "before 2e-07"),
])
def test_missing_or_garbled_sequence_fails(tmp_path, name, edit, says):
    sequence_run(tmp_path)
    path = tmp_path / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=says):
        post_rx_sequence.compute(tmp_path)
