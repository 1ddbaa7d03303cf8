import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post_off  # noqa: E402
import post_wakeup  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


# off bench

def off_run(folder, current, start=1e-6, stop=1.5e-6, run_end=1.5e-6):
    """An off run whose supply current is current(time), with the averaging window start to stop."""
    time = np.linspace(0, run_end, 30001)
    supply = 1.8 * np.minimum(time / 100e-9, 1)
    write_table(folder / "off.dat", ["time", "v(en)", "v(supply)", "vsense_tia#branch"],
                [time, np.zeros_like(time), supply, current(time)])
    (folder / "window.txt").write_text(f"window_start = {start:.10e}\nwindow_end = {stop:.10e}\n")


def leaking(excess):
    """20 uA of reference plus excess, a large charging current during the ramp and the aggressor's ripple."""
    def current(time):
        ramp = np.where(time < 150e-9, 300e-6, 0.0)
        ripple = 50e-6 * np.sin(2 * math.pi * time / 31.25e-9)
        return 20e-6 + excess + ramp + ripple
    return current


@pytest.mark.parametrize("excess", [0.4e-6, 0.8e-6, -0.4e-6])
def test_off_current_is_the_excess_over_the_reference(tmp_path, excess):
    off_run(tmp_path, leaking(excess))
    assert post_off.compute(tmp_path)["current_ua"] == pytest.approx(excess * 1e6, abs=2e-3)


def test_off_current_follows_the_printed_window(tmp_path):
    # 5 uA more before 1 us and 0.3 uA after it: only the window counts
    off_run(tmp_path, lambda time: 20e-6 + np.where(time < 1e-6, 5e-6, 0.3e-6))
    assert post_off.compute(tmp_path)["current_ua"] == pytest.approx(0.3, abs=2e-3)
    off_run(tmp_path, lambda time: 20e-6 + np.where(time < 1e-6, 5e-6, 0.3e-6), start=0.5e-6, stop=1.0e-6)
    assert post_off.compute(tmp_path)["current_ua"] == pytest.approx(5.0, abs=2e-3)


def test_off_window_of_part_periods_fails(tmp_path):
    off_run(tmp_path, leaking(0.4e-6), start=1e-6, stop=1.49e-6)
    with pytest.raises(MeasureError, match="whole number"):
        post_off.compute(tmp_path)


def test_off_run_cut_short_or_garbled_fails(tmp_path):
    off_run(tmp_path, leaking(0.4e-6), run_end=1.2e-6)
    with pytest.raises(MeasureError, match="before 1.5e-06"):
        post_off.compute(tmp_path)

    off_run(tmp_path, leaking(0.4e-6))
    (tmp_path / "window.txt").write_text("window_start = 1e-06\n")
    with pytest.raises(MeasureError, match=r"window\.txt.*window_end"):
        post_off.compute(tmp_path)

    (tmp_path / "window.txt").write_text("window_start = 1e-06\nwindow_end = 1.5u-6\n")
    with pytest.raises(MeasureError, match="not a number"):
        post_off.compute(tmp_path)

    off_run(tmp_path, leaking(0.4e-6))
    lines = (tmp_path / "off.dat").read_text().split("\n")
    lines[5] = lines[5].rsplit(" ", 1)[0]
    (tmp_path / "off.dat").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=r"off\.dat.*row 5"):
        post_off.compute(tmp_path)

    (tmp_path / "off.dat").unlink()
    with pytest.raises(MeasureError, match="can't read"):
        post_off.compute(tmp_path)


def test_off_run_without_current_fails(tmp_path):
    time = np.linspace(0, 1.5e-6, 1001)
    write_table(tmp_path / "off.dat", ["time", "v(en)", "v(supply)"], [time, 0 * time, 1.8 + 0 * time])
    (tmp_path / "window.txt").write_text("window_start = 1e-06\nwindow_end = 1.5e-06\n")
    with pytest.raises(MeasureError, match="vsense_tia#branch"):
        post_off.compute(tmp_path)


# wakeup bench

VCM = 0.9


def wakeup_run(folder, en_at, cm_delay, dm_delay, tau=50e-9, run_end=3e-6, settles=True):
    """Outputs held at 1.8 V until en_at, then the common mode decays to vcm after cm_delay and a 0.2 V
    differential step decays to 0 after dm_delay, each with tau."""
    time = np.linspace(0, run_end, 30001)
    after_cm = np.clip(time - en_at - cm_delay, 0, None)
    after_dm = np.clip(time - en_at - dm_delay, 0, None)
    common_mode = VCM + 0.9 * np.exp(-after_cm / tau)
    differential = 0.2 * np.exp(-after_dm / tau) * (time > en_at)
    if not settles:
        common_mode = np.full_like(time, 1.8)
    en = 1.8 * (time > en_at)
    write_table(folder / "wakeup.dat", ["time", "v(outp)", "v(outn)", "v(vcm)", "v(en)"],
                [time, common_mode + differential / 2, common_mode - differential / 2, np.full_like(time, VCM), en])
    (folder / "timing.txt").write_text(f"en_at = {en_at:.10e}\nrun_end = {run_end:.10e}\n")


def test_wakeup_counts_from_en(tmp_path):
    wakeup_run(tmp_path, 1e-6, 50e-9, 0.0)
    expected = 50e-9 + 50e-9 * math.log(0.9 / 0.01)
    assert post_wakeup.compute(tmp_path)["settle_us"] == pytest.approx(expected * 1e6, rel=2e-3)
    wakeup_run(tmp_path, 1.5e-6, 50e-9, 0.0)
    assert post_wakeup.compute(tmp_path)["settle_us"] == pytest.approx(expected * 1e6, rel=2e-3)


@pytest.mark.parametrize("cm_delay, dm_delay", [(0.3e-6, 0.0), (0.0, 0.3e-6)])
def test_wakeup_takes_the_slower_of_common_mode_and_differential(tmp_path, cm_delay, dm_delay):
    wakeup_run(tmp_path, 1e-6, cm_delay, dm_delay)
    if cm_delay > dm_delay:
        expected = cm_delay + 50e-9 * math.log(0.9 / 0.01)
    else:
        expected = dm_delay + 50e-9 * math.log(0.2 / 0.01)
    assert post_wakeup.compute(tmp_path)["settle_us"] == pytest.approx(expected * 1e6, rel=2e-3)


def test_wakeup_that_never_settles_reads_the_whole_run(tmp_path):
    wakeup_run(tmp_path, 1e-6, 0.0, 0.0, settles=False)
    assert post_wakeup.compute(tmp_path)["settle_us"] == pytest.approx(2.0, rel=1e-6)


def test_wakeup_run_cut_short_or_garbled_fails(tmp_path):
    wakeup_run(tmp_path, 1e-6, 50e-9, 0.0, run_end=2.5e-6)
    (tmp_path / "timing.txt").write_text("en_at = 1e-06\nrun_end = 3e-06\n")
    with pytest.raises(MeasureError, match="before 3e-06"):
        post_wakeup.compute(tmp_path)

    wakeup_run(tmp_path, 1e-6, 50e-9, 0.0)
    (tmp_path / "timing.txt").write_text("en_at = 4e-06\nrun_end = 3e-06\n")
    with pytest.raises(MeasureError, match="outside the run"):
        post_wakeup.compute(tmp_path)

    (tmp_path / "timing.txt").write_text("run_end = 3e-06\n")
    with pytest.raises(MeasureError, match=r"timing\.txt.*en_at"):
        post_wakeup.compute(tmp_path)

    wakeup_run(tmp_path, 1e-6, 50e-9, 0.0)
    text = (tmp_path / "wakeup.dat").read_text().replace("e-01", "e-0x", 1)
    (tmp_path / "wakeup.dat").write_text(text)
    with pytest.raises(MeasureError, match=r"wakeup\.dat.*other than numbers"):
        post_wakeup.compute(tmp_path)


@pytest.mark.parametrize("script", ["post_off.py", "post_wakeup.py"])
def test_post_without_data_prints_no_figure(tmp_path, script):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "=" not in done.stdout
