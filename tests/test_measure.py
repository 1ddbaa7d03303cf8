import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# reading

def test_table_reads_complex_columns():
    freq, output, sense = measure.read_table(CASES / "measure_ac.dat", ["frequency", "v(outp,outn)", "vsense_p#branch"])
    assert len(freq) == 3
    assert freq[0] == pytest.approx(1e5)
    assert output[0] == pytest.approx(1975.45089 - 12.529148954j)
    assert sense[1] == pytest.approx(0.99266185586 - 8.9158248836e-04j)


@pytest.mark.parametrize("name, says", [
    ("measure_absent.dat", "can't read"),
    ("measure_garbled.dat", "row 2 has 2 numbers"),
    ("measure_nan.dat", "nan"),
])
def test_table_faults_name_the_file(name, says):
    with pytest.raises(MeasureError, match=rf"{name}.*{says}"):
        measure.read_table(CASES / name, ["frequency", "v(outp,outn)"])


def test_table_missing_column_names_it():
    with pytest.raises(MeasureError, match=r"measure_ac\.dat.*v\(cmo\)"):
        measure.read_table(CASES / "measure_ac.dat", ["frequency", "v(cmo)"])


def test_values_read():
    assert measure.read_values(CASES / "measure_op.txt", ["cm_ref", "tail_vds"]) == [0.9, 0.25048381254]


@pytest.mark.parametrize("name, wanted", [
    ("measure_absent.txt", ["cm_out"]),
    ("measure_op.txt", ["in_p_vds"]),
    ("measure_op_garbled.txt", ["cm_ref"]),
])
def test_values_faults_name_the_file(name, wanted):
    with pytest.raises(MeasureError, match=name.replace(".", r"\.")):
        measure.read_values(CASES / name, wanted)


def test_post_without_data_fails_naming_the_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post_ac.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "ac.dat" in done.stderr
    assert "=" not in done.stdout


# frequency domain

def lowpass(freq, gain=2000.0, pole=20e6):
    return gain / (1 + 1j * freq / pole)


def test_value_at_frequency_and_db():
    freq = np.logspace(5, 9, 201)
    value = measure.at_frequency(freq, lowpass(freq), 20e6)
    assert abs(value) == pytest.approx(2000 / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-45, abs=0.2)
    assert measure.db(2000) == pytest.approx(66.0206, abs=1e-4)


def test_value_outside_sweep_fails():
    freq = np.logspace(5, 7, 21)
    with pytest.raises(MeasureError, match="outside"):
        measure.at_frequency(freq, lowpass(freq), 20e6)


def test_bandwidth_of_first_order_lowpass():
    freq = np.logspace(5, 9, 201)
    # relative to 1 MHz, where the response is already 0.011 dB down
    expected = 20e6 * math.sqrt(2 * (1 + (1e6 / 20e6) ** 2) - 1)
    assert measure.bandwidth(freq, lowpass(freq)) == pytest.approx(expected, rel=2e-3)
    expected = 13e6 * math.sqrt(2 * (1 + (1e6 / 13e6) ** 2) - 1)
    assert measure.bandwidth(freq, lowpass(freq, pole=13e6)) == pytest.approx(expected, rel=2e-3)


def first_drop(freq, response, reference=1e6):
    """The -3 dB point found on a fine grid, for comparison."""
    fine = np.logspace(math.log10(reference), math.log10(freq[-1]), 200001)
    level = abs(response(reference)) / math.sqrt(2)
    return fine[np.argmax(np.abs(response(fine)) < level)]


def test_bandwidth_takes_first_crossing():
    freq = np.logspace(5, 10, 501)

    def peaked(f):
        s = 1j * f / 100e6
        return 1 / (1 + s * 0.3 + s**2)

    def notch(f):
        s = 1j * f / 5e6
        return (1 + s**2) / (1 + s + s**2)

    assert measure.bandwidth(freq, peaked(freq)) == pytest.approx(first_drop(freq, peaked), rel=5e-3)
    assert 140e6 < measure.bandwidth(freq, peaked(freq)) < 170e6
    # the notch falls 3 dB near 0.63 of its centre and recovers above it
    assert measure.bandwidth(freq, notch(freq)) == pytest.approx(first_drop(freq, notch), rel=5e-3)
    assert 3e6 < measure.bandwidth(freq, notch(freq)) < 3.3e6


def test_bandwidth_never_falling_gives_sweep_end():
    freq = np.logspace(5, 9, 41)
    assert measure.bandwidth(freq, np.full(len(freq), 2000 + 0j)) == pytest.approx(1e9)


# loop gain

def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(gain, pole1, pole2):
    from scipy.optimize import brentq
    crossing = brentq(lambda f: abs(two_pole(f, gain, pole1, pole2)) - 1, pole1, 1e12)
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 11, 801)
    gain, pole1, pole2 = 1000.0, 1e5, 150e6
    expected = two_pole_margin(gain, pole1, pole2)
    assert 50 < expected < 70
    assert measure.phase_margin(freq, two_pole(freq, gain, pole1, pole2)) == pytest.approx(expected, abs=0.3)
    wide = two_pole(freq, gain, pole1, 600e6)
    assert measure.phase_margin(freq, wide) == pytest.approx(two_pole_margin(gain, pole1, 600e6), abs=0.3)


def shaped_loop(freq, first_phase, second_phase):
    """A loop gain that crosses unity downward at 10 MHz and again at 1 GHz, with the given phases there."""
    x = np.log10(freq)
    log_mag = np.interp(x, [3, 7, 8, 8.5, 9, 11], [3, 0, -0.5, 0.5, 0, -2])
    phase = np.interp(x, [3, 6.5, 7.5, 8.5, 9.5, 11], [0, first_phase, first_phase, second_phase, second_phase, second_phase])
    return 10**log_mag * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_least_of_several_crossings():
    freq = np.logspace(3, 11, 1601)
    assert measure.phase_margin(freq, shaped_loop(freq, -100, -150)) == pytest.approx(30, abs=0.01)
    assert measure.phase_margin(freq, shaped_loop(freq, -150, -100)) == pytest.approx(30, abs=0.01)
    assert measure.phase_margin(freq, shaped_loop(freq, -100, -120)) == pytest.approx(60, abs=0.01)
    # past -180 the margin goes negative, not to the other side of the circle
    assert measure.phase_margin(freq, shaped_loop(freq, -100, -200)) == pytest.approx(-20, abs=0.01)


def test_phase_margin_of_loop_with_right_half_plane_pole():
    # the CMFB loop starts at -180 degrees: T(0) = -K with a right-half-plane pole, stable in closed loop
    freq = np.logspace(3, 11, 1601)
    s = 1j * freq
    gain, unstable, pole = 100.0, 1e5, 150e6
    loop = -gain / ((1 - s / unstable) * (1 + s / pole))
    from scipy.optimize import brentq
    crossing = brentq(lambda f: abs(-gain / ((1 - 1j * f / unstable) * (1 + 1j * f / pole))) - 1, unstable, 1e12)
    # the phase there is -180 + atan(f / unstable) - atan(f / pole), and the margin its distance from -180
    expected = math.degrees(math.atan(crossing / unstable)) - math.degrees(math.atan(crossing / pole))
    assert 80 < expected < 90
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)


def test_phase_margin_positive_feedback_and_no_crossing():
    freq = np.logspace(3, 11, 801)
    assert measure.phase_margin(freq, -two_pole(freq, 1000.0, 1e5, 150e6)) <= 0
    assert measure.phase_margin(freq, two_pole(freq, 0.5, 1e5, 150e6)) == 0.0


def test_tian_recovers_loop_gain_of_bilateral_break():
    # Driving side: output admittance y_drive and a controlled current k v_load; load side: y_load.
    freq = np.logspace(4, 10, 61)
    s = 2j * math.pi * freq
    y_drive = 1e-3 + s * 2e-12
    y_load = 2e-3 + s * 5e-12
    k = -0.2 / (1 + s / (2 * math.pi * 1e6))
    truth = -k / (y_drive + y_load)

    # voltage injected, load minus drive = 1
    v_load = y_drive / (y_drive + y_load - k)
    v_drive = v_load - 1
    # current of 1 injected into the break
    v = 1 / (y_drive + y_load - k)
    i_drive = (y_drive - k) * v

    result = measure.tian_loop_gain(v_drive, v_load, i_drive)
    assert np.allclose(result, truth, rtol=1e-9)
    assert truth[0].real > 1
    # the voltage injection alone misses the loading
    assert not np.allclose(-v_drive / v_load, truth, rtol=0.05)
    # sides swapped give another answer
    assert not np.allclose(measure.tian_loop_gain(v_load, v_drive, i_drive), truth, rtol=0.05)


# time domain

def test_fundamental_of_sine_on_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 4e-6], rng.uniform(0, 4e-6, 20000)]))
    values = 0.2 * np.sin(2 * math.pi * 1e6 * time + 0.3) + 0.9 + 0.05 * np.sin(2 * math.pi * 3e6 * time)
    tone = measure.fundamental(time, values, 1e6, 1e-6, 4e-6)
    assert abs(tone) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(tone) == pytest.approx(0.3, abs=2e-3)
    inverted = measure.fundamental(time, -values, 1e6, 1e-6, 4e-6)
    assert np.angle(inverted) == pytest.approx(0.3 - math.pi, abs=2e-3)


def test_window_outside_run_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasureError, match="not inside"):
        measure.fundamental(time, np.sin(time), 1e6, 1e-6, 4e-6)


def test_peak_to_peak_and_average():
    time = np.linspace(0, 4e-6, 4001)
    rail = 1.8 + 0.01 * np.sin(2 * math.pi * 32e6 * time) + 0.02 * (time > 0.5e-6) * (time < 0.6e-6)
    assert measure.peak_to_peak(time, rail, 1e-6, 4e-6) == pytest.approx(0.02, rel=1e-3)
    assert measure.peak_to_peak(time, rail, 0, 4e-6) == pytest.approx(0.04, rel=1e-3)
    current = np.where(time < 2e-6, 1e-3, 3e-3)
    assert measure.average(time, current, 3e-6, 4e-6) == pytest.approx(3e-3)
    assert measure.average(time, current, 1e-6, 3e-6) == pytest.approx(2e-3, rel=1e-3)


def test_settle_time_of_exponential():
    time = np.linspace(0, 11e-6, 110001)
    after = np.clip(time - 5e-6, 0, None)
    # common mode from 0.5 V under vcm, time constant 0.4 us: within 10 mV after 0.4 ln 50 us
    common_mode = 0.9 - 0.5 * np.exp(-after / 0.4e-6)
    expected = 0.4e-6 * math.log(50)
    result = measure.settle_time(time, common_mode, np.zeros_like(time), 0.9, 5e-6)
    assert result == pytest.approx(expected, rel=1e-3)


def test_settle_time_takes_last_excursion_in_either_signal():
    time = np.linspace(0, 11e-6, 110001)
    flat = np.full(len(time), 0.9)
    late_cm = flat + 0.05 * ((time > 7e-6) & (time < 7.5e-6))
    late_dm = 0.05 * ((time > 8e-6) & (time < 8.5e-6))
    assert measure.settle_time(time, late_cm, np.zeros_like(time), 0.9, 5e-6) == pytest.approx(2.5e-6, abs=2e-10)
    assert measure.settle_time(time, flat, late_dm, 0.9, 5e-6) == pytest.approx(3.5e-6, abs=2e-10)
    assert measure.settle_time(time, late_cm, late_dm, 0.9, 5e-6) == pytest.approx(3.5e-6, abs=2e-10)
    assert measure.settle_time(time, flat, -late_dm, 0.9, 5e-6) == pytest.approx(3.5e-6, abs=2e-10)


def test_settle_time_never_settling_gives_run_length():
    time = np.linspace(0, 11e-6, 1101)
    latched = np.zeros_like(time)
    assert measure.settle_time(time, latched, latched, 0.9, 5e-6) == pytest.approx(6e-6)


def test_least_margin_in_both_orders():
    values = {"tail": (0.25, 0.12), "drv_p": (-0.30, -0.14), "in_p": (0.28, 0.105)}
    assert measure.least_margin(values) == (pytest.approx(0.13), "tail")
    reordered = dict(reversed(list(values.items())))
    assert measure.least_margin(reordered) == (pytest.approx(0.13), "tail")
    values["load_n"] = (0.20, -0.15)
    assert measure.least_margin(values) == (pytest.approx(0.05), "load_n")
    values["sink_p"] = (0.05, 0.2)
    assert measure.least_margin(values) == (pytest.approx(-0.15), "sink_p")


# operating points on the schematic and on a flat extraction

import post_ac  # noqa: E402

SCHEMATIC = CASES / "measure_core_schematic"
FLAT = CASES / "measure_core_flat"


def test_schematic_core_flattened_with_its_nets():
    cells, top = measure.read_netlists([SCHEMATIC / "run.sp", SCHEMATIC / "cells.spice"])
    assert measure.instance_path(cells, top, "tical_core") == "xdut.xcore"
    found = {t.name: t for t in measure.flatten(cells, "tical_core", "xdut.xcore")}
    tail = found["m.xdut.xcore.xota.xtail.msky130_fd_pr__nfet_01v8"]
    assert (tail.model, tail.drain, tail.gate, tail.source) == ("nfet_01v8", "xota_tail", "vbn", "vss")
    cascode = found["m.xdut.xcore.xota.xpair.xcas_n.msky130_fd_pr__nfet_01v8_lvt"]
    assert (cascode.drain, cascode.gate, cascode.source) == ("xota_dn", "vbcn", "xota_xpair_mn")
    assert found["m.xdut.xcore.xcmfb.xmirror_oc.msky130_fd_pr__pfet_01v8_lvt"].drain == "cmo"
    # resistors and capacitors are no transistors
    assert len(found) == 30


def group_names(folder):
    groups = post_ac.headroom_groups(post_ac.core_transistors(folder))
    return {name: sorted(t.name.split(".")[-2] for t in group) for name, group in groups.items()}


def test_groups_of_schematic():
    groups = group_names(SCHEMATIC)
    assert groups["headroom_mv"] == ["xcas_n", "xcas_p", "xin_n", "xin_p"]
    assert groups["tail_headroom_mv"] == ["xtail"]
    assert groups["other_headroom_mv"] == sorted(
        ["xload_p", "xload_n", "xsink_p", "xsink_n", "xsink_cas_p", "xsink_cas_n", "xdrv_p", "xdrv_n", "xsrc_p", "xsrc_n"])


def test_groups_of_flat_extraction():
    groups = group_names(FLAT)
    # fingers with drain and source either way round; the CMFB's vbn devices, its mirror and the dummies stay out
    assert groups["headroom_mv"] == ["x0", "x1", "x2", "x3", "x4", "x5"]
    assert groups["tail_headroom_mv"] == ["x6", "x7"]
    assert groups["other_headroom_mv"] == sorted([f"x{number}" for number in range(8, 16)] + ["x33", "x34"])


@pytest.mark.parametrize("folder, expected, least", [
    (SCHEMATIC, {"headroom_mv": 155.240, "tail_headroom_mv": 142.832, "other_headroom_mv": 297.994},
     ["xota.xpair.xin_n", "xota.xtail", "xota.xload_n"]),
    (FLAT, {"headroom_mv": 146.0, "tail_headroom_mv": 136.4, "other_headroom_mv": 209.8}, ["x3", "x7", "x13"]),
])
def test_headroom_figures(folder, expected, least, capsys):
    transistors = post_ac.core_transistors(folder)
    assert post_ac.headroom(transistors[::-1]) == pytest.approx(expected, abs=1e-3)
    figures = post_ac.headroom(transistors)
    assert figures == pytest.approx(expected, abs=1e-3)
    notes = dict(line.split(": least in ") for line in capsys.readouterr().err.splitlines())
    for name, device in zip(expected, least):
        assert notes[name].startswith(f"m.xdut.xcore.{device}.msky130_fd_pr__")


def copy_case(folder, tmp_path, edit=None, name="cells.spice"):
    for path in folder.iterdir():
        text = path.read_text()
        if edit and path.name == name:
            text = edit(text)
        (tmp_path / path.name).write_text(text)
    return tmp_path


@pytest.mark.parametrize("removed, says", [
    ("X6 ", "no tail"),
    ("X4 ", None),
    ("X10 ", "no stage-1 sinks"),
    ("X33 ", "no sink cascodes"),
    ("X14 ", None),
    ("X0 ", None),
])
def test_empty_group_fails_naming_it(tmp_path, removed, says):
    def drop(text):
        return "\n".join(line for line in text.split("\n") if not line.startswith((removed, "X7 ", "X5 ", "X11 ", "X15 ", "X1 ", "X2 ", "X3 ", "X34 ")))
    folder = copy_case(FLAT, tmp_path, drop)
    if says is None:
        says = {"X4 ": "no cascodes", "X14 ": "no stage-2 sources", "X0 ": "no input devices"}[removed]
    with pytest.raises(MeasureError, match=says):
        post_ac.headroom(post_ac.core_transistors(folder))


def test_device_missing_from_show_fails(tmp_path):
    folder = copy_case(FLAT, tmp_path, lambda text: text.replace("m.xdut.xcore.x13.", "m.xdut.xcore.x113."), "devices.txt")
    with pytest.raises(MeasureError, match=r"devices\.txt.*x13\."):
        post_ac.core_transistors(folder)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("0.2403", "?????????", 1), "not a number"),
    (lambda text: re.sub(r"(x13\.m.*\n.*\n.*\n) +vdsat", r"\1      vgs", text), "x13.* lacks vds or vdsat"),
    (lambda text: text.replace(":\n", "\n"), "no device blocks"),
])
def test_garbled_show_fails(tmp_path, edit, says):
    folder = copy_case(FLAT, tmp_path, edit, "devices.txt")
    with pytest.raises(MeasureError, match=says):
        post_ac.core_transistors(folder)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace(".ends\n", ""), "not closed"),
    (lambda text: text.replace("X8 xota_dp vbp vdd vdd", "X8 xota_dp vbp vdd"), "3 nodes"),
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=8.8 as=1.2 ps=8.8 w=8.5 l=1\nX9", "pmos_unknown\nX9"),
     "neither in the netlists nor a kit device"),
    (lambda text: text.replace("tical_core", "tical_core_drawn"), "no subcircuit tical_core"),
])
def test_garbled_netlist_fails(tmp_path, edit, says):
    folder = copy_case(FLAT, tmp_path, edit)
    with pytest.raises(MeasureError, match=says):
        post_ac.core_transistors(folder)


def test_missing_netlist_fails(tmp_path):
    folder = copy_case(FLAT, tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasureError, match=r"cells\.spice.*can't read"):
        post_ac.core_transistors(folder)


def test_core_instantiated_twice_fails(tmp_path):
    folder = copy_case(FLAT, tmp_path, lambda text: text.replace("xdut inp", "xdut2 inp inn outp outn vcm iref vdd_tia vss_chip tical\nxdut inp"), "run.sp")
    with pytest.raises(MeasureError, match="2 instances of tical_core"):
        post_ac.core_transistors(folder)


# bench post scripts on synthetic run folders

import post_psr  # noqa: E402
import post_startup  # noqa: E402
import post_tran  # noqa: E402


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def startup_run(folder, ramp, delay, run_end=None):
    """A start-up with the common mode 0.5 V under vcm at the ramp's end, decaying after delay with 0.1 us."""
    run_end = ramp + 6e-6 if run_end is None else run_end
    time = np.linspace(0, run_end, 61001)
    after = np.clip(time - ramp - delay, 0, None)
    vcm = 0.9 * np.minimum(time / ramp, 1)
    common_mode = np.where(time < ramp + delay, 0.4, 0.9 - 0.5 * np.exp(-after / 0.1e-6))
    supply = 1.8 * np.minimum(time / ramp, 1)
    current = np.where(time > run_end - 0.5e-6, 3e-3, 1e-3)
    write_table(folder / "startup.dat", ["time", "v(outp)", "v(outn)", "v(vcm)", "v(supply)", "vsense_tia#branch"],
                [time, common_mode + 0.001, common_mode - 0.001, vcm, supply, current])
    (folder / "ramp.txt").write_text(f"ramp_end = {ramp:.10e}\nrun_end = {ramp + 6e-6:.10e}\n")


@pytest.mark.parametrize("ramp, delay", [(100e-9, 0.3e-6), (5e-6, 0.0), (5e-6, 1.2e-6)])
def test_startup_settles_from_ramp_end(tmp_path, ramp, delay):
    startup_run(tmp_path, ramp, delay)
    figures = post_startup.compute(tmp_path)
    assert figures["settle_us"] == pytest.approx((delay + 0.1e-6 * math.log(50)) * 1e6, rel=2e-3)
    # 1.8 V times 1 mA for the first half of the last microsecond and 3 mA for the second
    assert figures["power_mw"] == pytest.approx(3.6, rel=2e-3)


def test_startup_without_ramp_or_cut_short_fails(tmp_path):
    startup_run(tmp_path, 100e-9, 0.3e-6)
    (tmp_path / "ramp.txt").write_text("ramp_end = 1e-07\n")
    with pytest.raises(MeasureError, match=r"ramp\.txt.*run_end"):
        post_startup.compute(tmp_path)
    startup_run(tmp_path, 100e-9, 0.3e-6, run_end=5e-6)
    with pytest.raises(MeasureError, match="before 6.1e-06"):
        post_startup.compute(tmp_path)


def psr_run(folder, cm_out, offset, with_offset=True):
    freq = np.logspace(5, 7, 41)
    write_table(folder / "psr.dat", ["frequency", "v(supply)", "v(supply)", "v(outp,outn)", "v(outp,outn)"],
                [freq, np.ones_like(freq), np.zeros_like(freq), np.full_like(freq, 0.01), np.zeros_like(freq)])
    text = f"cm_out = {cm_out:.10e}\ncm_ref = 9.0000000000e-01\n"
    (folder / "op.txt").write_text(text + (f"offset = {offset:.10e}\n" if with_offset else ""))


@pytest.mark.parametrize("cm_out, offset, cm_error, offset_mv", [
    (0.9123, -0.0042, 12.3, 4.2),
    (0.8877, 0.0042, 12.3, 4.2),
    (0.9005, 0.0210, 0.5, 21.0),
])
def test_psr_operating_point(tmp_path, cm_out, offset, cm_error, offset_mv):
    psr_run(tmp_path, cm_out, offset)
    figures = post_psr.compute(tmp_path)
    assert figures["psrr_db"] == pytest.approx(40.0)
    assert figures["cm_error_mv"] == pytest.approx(cm_error, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=1e-6)


def test_psr_without_offset_fails(tmp_path):
    psr_run(tmp_path, 0.9, 0.0, with_offset=False)
    with pytest.raises(MeasureError, match=r"op\.txt.*offset"):
        post_psr.compute(tmp_path)


def tran_run(folder, product=None, product_frequency=1e6):
    """A 1 MHz tone of 0.2 V (2 kohm for 100 uA), and with product the two-tone run holding it."""
    rng = np.random.default_rng(11)
    time = np.concatenate([[0], np.cumsum(rng.uniform(0.05e-9, 0.4e-9, 20000))])
    time = np.append(time[time < 4e-6], 4e-6)
    output = 0.2 * np.sin(2 * math.pi * 1e6 * time + 0.2) + 0.01 * np.sin(2 * math.pi * 32e6 * time)
    rail = 1.8 + 0.01 * np.sin(2 * math.pi * 32e6 * time)
    write_table(folder / "tran.dat", ["time", "v(outp,outn)", "v(vdd_chip,vss_chip)", "v(vdd_chip)"],
                [time, output, rail - 0.002, rail])
    if product is not None:
        blockers = 0.27 * np.sin(2 * math.pi * 20e6 * time + 0.4) + 0.16 * np.sin(2 * math.pi * 39e6 * time + 1.1)
        write_table(folder / "tones.dat", ["time", "v(outp,outn)"],
                    [time, blockers + product * np.sin(2 * math.pi * product_frequency * time - 0.7)])


@pytest.mark.parametrize("product, expected", [(0.4e-3, -60.0), (0.8e-3, -53.979), (0.2e-3, -66.021)])
def test_im3_against_the_200_ua_tone(tmp_path, monkeypatch, product, expected):
    monkeypatch.setenv("SIGNOFF_TONES", "2.0")
    tran_run(tmp_path, product)
    figures = post_tran.compute(tmp_path)
    assert figures["zt_db"] == pytest.approx(66.0206, abs=1e-3)
    assert figures["im3_dbc"] == pytest.approx(expected, abs=0.05)


def test_im3_ignores_products_off_1_mhz(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TONES", "2")
    tran_run(tmp_path, 0.4e-3, product_frequency=2e6)
    assert post_tran.compute(tmp_path)["im3_dbc"] < -100


def test_single_tone_gives_no_im3(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONES", raising=False)
    tran_run(tmp_path)
    assert "im3_dbc" not in post_tran.compute(tmp_path)
    monkeypatch.setenv("SIGNOFF_TONES", "1.0")
    assert "im3_dbc" not in post_tran.compute(tmp_path)


@pytest.mark.parametrize("tones, says", [("2", r"tones\.dat.*can't read"), ("two", "SIGNOFF_TONES"), ("3", "SIGNOFF_TONES is 3")])
def test_two_tones_without_their_run_or_garbled_fails(tmp_path, monkeypatch, tones, says):
    monkeypatch.setenv("SIGNOFF_TONES", tones)
    tran_run(tmp_path)
    with pytest.raises(MeasureError, match=says):
        post_tran.compute(tmp_path)


# gain steps

def test_gain_steps_of_exact_halving():
    zt = [66.0 - 20 * math.log10(2) * code for code in range(4)]
    steps, error = measure.gain_steps(zt)
    assert steps == pytest.approx([6.0206] * 3, abs=1e-4)
    assert error == pytest.approx(0.0206, abs=1e-4)


def test_gain_steps_worst_in_either_order():
    first, error_first = measure.gain_steps([66.0, 60.0, 53.2, 47.2])
    second, error_second = measure.gain_steps([66.0, 59.2, 53.2, 47.2])
    assert error_first == pytest.approx(0.8) and error_second == pytest.approx(0.8)
    assert first[1] == pytest.approx(6.8) and second[0] == pytest.approx(6.8)


def test_gain_steps_catch_two_legs_on_one_enable():
    # code 1 turns on legs 1 and 2: 12 dB, then 0 dB
    _, error = measure.gain_steps([66.0, 54.0, 54.0, 48.0])
    assert error == pytest.approx(6.0)


def test_gain_steps_catch_exchanged_codes():
    steps, error = measure.gain_steps([66.0, 54.0, 60.0, 48.0])
    assert steps[1] == pytest.approx(-6.0) and error == pytest.approx(12.0)


def test_gain_steps_refuse_too_few_or_nan():
    with pytest.raises(measure.MeasureError):
        measure.gain_steps([66.0])
    with pytest.raises(measure.MeasureError):
        measure.gain_steps([66.0, float("nan")])


# full-scale tone and gain-code changes

import post_codechange  # noqa: E402
import post_fullscale  # noqa: E402


def uneven_grid(stop, seed=5):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0], np.cumsum(rng.uniform(0.1e-9, 1e-9, int(stop / 0.5e-9) + 100))])
    return np.append(time[time < stop], stop)


@pytest.mark.parametrize("third, expected", [(4e-3, -40.0), (8e-3, -33.979), (0.4e-3, -60.0)])
def test_third_harmonic_against_tone(third, expected):
    time = uneven_grid(3e-6)
    angle = 2 * math.pi * 1e6 * time
    # a second harmonic twice as large and the aggressor must not reach the third
    values = 0.4 * np.sin(angle + 0.3) + 2 * third * np.sin(2 * angle) + third * np.sin(3 * angle - 1.1) \
        + 0.01 * np.sin(2 * math.pi * 32e6 * time) + 0.05
    assert measure.harmonic_dbc(time, values, 1e6, 3, 1e-6, 3e-6) == pytest.approx(expected, abs=0.01)
    assert measure.harmonic_dbc(time, -values, 1e6, 3, 1e-6, 3e-6) == pytest.approx(expected, abs=0.01)
    assert measure.harmonic_dbc(time, values, 1e6, 2, 1e-6, 3e-6) == pytest.approx(expected + 6.0206, abs=0.01)


def test_harmonic_needs_whole_periods_and_a_tone():
    time = uneven_grid(3e-6)
    angle = 2 * math.pi * 1e6 * time
    with pytest.raises(MeasureError, match="whole number"):
        measure.harmonic_dbc(time, np.sin(angle), 1e6, 3, 1e-6, 2.5e-6)
    with pytest.raises(MeasureError, match="no tone"):
        measure.harmonic_dbc(time, np.zeros_like(time), 1e6, 3, 1e-6, 3e-6)


def test_steady_tone_fits_offset_and_harmonics():
    time = uneven_grid(3e-6)
    angle = 2 * math.pi * 1e6 * time
    values = 0.9 + 0.05 * np.sin(angle - 2.0) + 0.002 * np.cos(3 * angle)
    steady, peak = measure.steady_tone(time, values, 1e6, 2e-6, 3e-6)
    assert peak == pytest.approx(0.05, rel=1e-4)
    assert np.max(np.abs(steady(time) - values)) < 1e-5


def code_change_run(time, change, old, new, dm_settle, cm_settle, vcm=0.9):
    """A 1 MHz output whose peak steps from old to new at change.

    The differential error decays to 1% of new after change + dm_settle, and a common-mode error to 10 mV
    after change + cm_settle, both from 20 times their tolerance with time constants to match.
    """
    after = np.clip(time - change, 0, None)
    stepped = time >= change
    tone = np.where(stepped, new, old) * np.sin(2 * math.pi * 1e6 * time)
    dm = tone + stepped * 20 * 0.01 * new * np.exp(-after * math.log(20) / dm_settle)
    cm = vcm - stepped * 20 * 0.01 * np.exp(-after * math.log(20) / cm_settle)
    return dm, cm


@pytest.mark.parametrize("dm_settle, cm_settle", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6), (0.45e-6, 0.1e-6)])
def test_tone_settle_takes_later_of_dm_and_cm(dm_settle, cm_settle):
    time = uneven_grid(3e-6)
    dm, cm = code_change_run(time, 0.75e-6, 0.4, 0.05, dm_settle, cm_settle)
    result = measure.tone_settle_time(time, dm, cm, 0.9, 0.75e-6, 1e6, 2e-6, 3e-6)
    assert result == pytest.approx(max(dm_settle, cm_settle), rel=2e-3)
    # the same against a vcm pin that is a waveform
    result = measure.tone_settle_time(time, dm, cm, np.full_like(time, 0.9), 0.75e-6, 1e6, 2e-6, 3e-6)
    assert result == pytest.approx(max(dm_settle, cm_settle), rel=2e-3)


def test_tone_settle_tolerance_follows_new_peak():
    time = uneven_grid(3e-6)
    # judged against 1% of the old 0.4 V peak, the step up would read 0.15 us
    dm, cm = code_change_run(time, 0.75e-6, 0.4, 0.05, 0.5e-6, 0.05e-6)
    result = measure.tone_settle_time(time, dm, cm, 0.9, 0.75e-6, 1e6, 2e-6, 3e-6)
    assert result == pytest.approx(0.5e-6, rel=2e-3)
    dm, cm = code_change_run(time, 0.75e-6, 0.05, 0.4, 0.5e-6, 0.05e-6)
    assert measure.tone_settle_time(time, dm, cm, 0.9, 0.75e-6, 1e6, 2e-6, 3e-6) == pytest.approx(0.5e-6, rel=2e-3)


def test_tone_never_settling_gives_window_length():
    time = uneven_grid(3e-6)
    dm, cm = code_change_run(time, 0.75e-6, 0.4, 0.05, 0.3e-6, 0.3e-6)
    # a common mode latched 50 mV off
    assert measure.tone_settle_time(time, dm, cm - 0.05, 0.9, 0.75e-6, 1e6, 2e-6, 3e-6) == pytest.approx(2.25e-6)
    # an output ringing at 20 MHz with 10% of the tone
    ringing = dm + 0.005 * np.sin(2 * math.pi * 20e6 * time + 1) * (time > 0.75e-6)
    assert measure.tone_settle_time(time, ringing, cm, 0.9, 0.75e-6, 1e6, 2e-6, 3e-6) == pytest.approx(2.25e-6)


def test_tone_settle_window_before_change_fails():
    time = uneven_grid(3e-6)
    dm, cm = code_change_run(time, 0.75e-6, 0.4, 0.05, 0.3e-6, 0.3e-6)
    with pytest.raises(MeasureError, match="must follow"):
        measure.tone_settle_time(time, dm, cm, 0.9, 2.5e-6, 1e6, 2e-6, 3e-6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone_settle_time(time, dm, cm, 0.9, 0.75e-6, 1e6, 2e-6, 2.9e-6)


def fullscale_run(folder, third):
    time = uneven_grid(3e-6)
    angle = 2 * math.pi * 1e6 * time
    output = 0.4 * np.sin(angle + 0.2) + third * np.sin(3 * angle) + 0.01 * np.sin(2 * math.pi * 32e6 * time)
    # a start-up transient that the window leaves out
    output += 0.2 * np.exp(-time / 50e-9)
    write_table(folder / "fullscale.dat", ["time", "v(outp,outn)"], [time, output])
    (folder / "tone.txt").write_text("zt = 2.000000e+03\ntone = 2.000000e-04\n")


@pytest.mark.parametrize("third, expected", [(4e-3, -40.0), (1e-3, -52.041)])
def test_fullscale_figures(tmp_path, third, expected):
    fullscale_run(tmp_path, third)
    figures = post_fullscale.compute(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["out_peak_v"] == pytest.approx(0.4, rel=1e-4)


@pytest.mark.parametrize("name, edit, says", [
    ("tone.txt", None, r"tone\.txt.*can't read"),
    ("fullscale.dat", None, r"fullscale\.dat.*can't read"),
    ("tone.txt", lambda text: text.replace("2.000000e-04", "nan?"), r"tone\.txt.*not a number"),
    ("fullscale.dat", lambda text: text.replace("e-", "x-", 1), r"fullscale\.dat.*other than numbers"),
])
def test_fullscale_missing_or_garbled_fails(tmp_path, name, edit, says):
    fullscale_run(tmp_path, 4e-3)
    path = tmp_path / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=says):
        post_fullscale.compute(tmp_path)


def codechange_run(folder, up_settle, down_settle):
    """Code 0 to 3 at 0.25 us and back at 2.25 us, as the deck has them, on a vcm pin with 2 mV of bounce."""
    # samples on both changes, where the synthetic output jumps
    time = np.union1d(uneven_grid(4.25e-6), [0.25e-6, 2.25e-6])
    vcm = 0.9 + 0.002 * np.sin(2 * math.pi * 32e6 * time)
    up_dm, up_cm = code_change_run(time, 0.25e-6, 0.4, 0.05, up_settle, 0.1e-6)
    down_dm, down_cm = code_change_run(time, 2.25e-6, 0.05, 0.4, down_settle, 0.1e-6)
    up = time <= 2.25e-6
    output = np.where(up, up_dm, down_dm)
    common_mode = np.where(up, up_cm, down_cm) - 0.9 + vcm
    write_table(folder / "codechange.dat", ["time", "v(outp,outn)", "v(outp)", "v(outn)", "v(vcm)"],
                [time, output, common_mode + output / 2, common_mode - output / 2, vcm])
    (folder / "timing.txt").write_text("up_at = 2.5e-07\ndown_at = 2.25e-06\nrun_end = 4.25e-06\n")


@pytest.mark.parametrize("up_settle, down_settle", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_codechange_figures_keep_their_edges(tmp_path, up_settle, down_settle):
    codechange_run(tmp_path, up_settle, down_settle)
    figures = post_codechange.compute(tmp_path)
    assert figures["settle_up_us"] == pytest.approx(up_settle * 1e6, rel=1e-2)
    assert figures["settle_down_us"] == pytest.approx(down_settle * 1e6, rel=1e-2)


def test_codechange_cut_short_or_without_timing_fails(tmp_path):
    codechange_run(tmp_path, 0.3e-6, 0.3e-6)
    (tmp_path / "timing.txt").write_text("up_at = 2.5e-07\ndown_at = 2.25e-06\n")
    with pytest.raises(MeasureError, match=r"timing\.txt.*run_end"):
        post_codechange.compute(tmp_path)
    (tmp_path / "timing.txt").write_text("up_at = 2.5e-07\ndown_at = 2.25e-06\nrun_end = 5.25e-06\n")
    with pytest.raises(MeasureError, match="before 5.25e-06"):
        post_codechange.compute(tmp_path)
    (tmp_path / "codechange.dat").unlink()
    with pytest.raises(MeasureError, match=r"codechange\.dat.*can't read"):
        post_codechange.compute(tmp_path)


# receiver

import post_rx  # noqa: E402

LO_PERIOD = 1 / 2.4e9
LO_EDGE = 50e-12 / 0.6


def lo_grid(stop, seed=7):
    """Steps of 1 to 6 ps, as ngspice takes them through the LO edges."""
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0], np.cumsum(rng.uniform(1e-12, 6e-12, int(stop / 3.5e-12) + 1000))])
    return np.append(time[time < stop], stop)


def pulse(time, low, high, delay, edge=LO_EDGE, width=LO_PERIOD / 4, period=LO_PERIOD):
    """A periodic trapezoid from low to high, width wide at mid-swing, its rise starting at delay."""
    top = width - edge
    shape = np.interp(np.mod(time - delay, period), [0, edge, edge + top, 2 * edge + top, period], [0, 1, 1, 0, 0])
    return low + (high - low) * shape


def test_signed_phase_reads_quadrature_and_its_swap():
    time = uneven_grid(200e-9)
    angle = 2 * math.pi * 10e6 * time
    channel_i = 0.09 * np.sin(angle + 2.9) + 0.03 * np.sin(2 * angle)
    tone_i = measure.tone(time, channel_i, 10e6, 100e-9, 200e-9, 1e-3)
    for shift, expected in [(math.pi / 2, 90.0), (-math.pi / 2, -90.0), (math.pi / 2 + 0.01, 90.573)]:
        channel_q = 0.08 * np.sin(angle + 2.9 + shift) + 0.03 * np.sin(2 * angle + 1)
        tone_q = measure.tone(time, channel_q, 10e6, 100e-9, 200e-9, 1e-3)
        assert measure.signed_phase_deg(tone_i, tone_q) == pytest.approx(expected, abs=0.01)
    # Q inverted, as lo1 and lo3 exchanged make it
    assert measure.signed_phase_deg(tone_i, -measure.tone(
        time, 0.09 * np.sin(angle + 2.9 + math.pi / 2), 10e6, 100e-9, 200e-9, 1e-3)) == pytest.approx(-90.0, abs=0.01)


def test_tone_missing_or_window_wrong_fails():
    time = uneven_grid(200e-9)
    angle = 2 * math.pi * 10e6 * time
    with pytest.raises(MeasureError, match="no tone at 1e\\+07"):
        measure.tone(time, 1e-5 * np.sin(angle) + 0.9, 10e6, 100e-9, 200e-9, 1e-3)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone(time, np.sin(angle), 10e6, 100e-9, 150e-9, 1e-3)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone(time, np.sin(angle), 10e6, 100e-9, 100e-9, 1e-3)
    with pytest.raises(MeasureError, match="not inside the run"):
        measure.tone(time, np.sin(angle), 10e6, 100e-9, 300e-9, 1e-3)
    with pytest.raises(MeasureError, match="one of them is 0"):
        measure.signed_phase_deg(0j, 1j)


@pytest.mark.parametrize("level, expected", [
    (0.5, 0.25),
    # a linear edge spends 0.2 of its length above 0.8 of the swing
    (0.8, (LO_PERIOD / 4 - LO_EDGE + 2 * 0.2 * LO_EDGE) / LO_PERIOD),
    (1.2, 0.0),
    (-0.1, 1.0),
])
def test_share_above_of_trapezoid(level, expected):
    time = lo_grid(20e-9)
    values = pulse(time, 0.0, 1.0, 0.3 * LO_PERIOD)
    share = measure.share_above(time, values, level, LO_PERIOD, 10e-9 - 12 * LO_PERIOD, 10e-9 + 12 * LO_PERIOD)
    assert share == pytest.approx(expected, abs=1e-9)


def test_share_above_needs_whole_periods():
    time = lo_grid(20e-9)
    values = pulse(time, 0.0, 1.0, 0.0)
    with pytest.raises(MeasureError, match="whole number"):
        measure.share_above(time, values, 0.5, LO_PERIOD, 1e-9, 1e-9 + 10.5 * LO_PERIOD)
    with pytest.raises(MeasureError, match="whole number"):
        measure.share_above(time, values, 0.5, LO_PERIOD, 5e-9, 5e-9)


@pytest.mark.parametrize("gap, level, expected", [
    # the neighbour's rise starts gap after this pulse's fall starts; both are above level for
    # edge (1 - 2 level) - gap
    (-30e-12, 0.5, 30e-12),
    (-30e-12, 0.2, 0.6 * LO_EDGE + 30e-12),
    (10e-12, 0.2, 0.6 * LO_EDGE - 10e-12),
    (10e-12, 0.5, 0.0),
])
def test_longest_overlap_of_neighbours(gap, level, expected):
    time = lo_grid(20e-9)
    first = pulse(time, 0.0, 1.0, 0.0)
    fall = LO_PERIOD / 4
    second = pulse(time, 0.0, 1.0, fall + gap)
    # windows aligned with the period and across the overlap, which a fixed split would halve
    for start in (4 * LO_PERIOD, 4 * LO_PERIOD + fall + LO_EDGE / 2):
        stop = start + 30 * LO_PERIOD
        assert measure.longest_overlap(time, first, second, level, LO_PERIOD, start, stop) == \
            pytest.approx(expected, abs=1e-15)
        assert measure.longest_overlap(time, second, first, level, LO_PERIOD, start, stop) == \
            pytest.approx(expected, abs=1e-15)


def test_longest_overlap_takes_worst_period():
    time = lo_grid(20e-9)
    first = pulse(time, 0.0, 1.0, 0.0)
    second = pulse(time, 0.0, 1.0, LO_PERIOD / 4 + 20e-12)
    # one late fall in period 12 adds 15 ps of overlap
    late = (time > 12 * LO_PERIOD) & (time < 13 * LO_PERIOD)
    first[late] = pulse(time[late], 0.0, 1.0, 0.0, width=LO_PERIOD / 4 + 15e-12)
    overlap = measure.longest_overlap(time, first, second, 0.2, LO_PERIOD, 2 * LO_PERIOD, 32 * LO_PERIOD)
    assert overlap == pytest.approx(0.6 * LO_EDGE - 20e-12 + 15e-12, abs=1e-15)


def test_largest_difference():
    time = lo_grid(20e-9)
    gate = pulse(time, 0.65, 2.33, 0.0)
    channel = 0.9 + 0.05 * np.sin(2 * math.pi * 10e6 * time)
    expected = np.max(np.abs(gate - channel)[(time >= 5e-9) & (time <= 15e-9)])
    assert measure.largest_difference(time, gate, channel, 5e-9, 15e-9) == pytest.approx(expected, abs=1e-12)
    with pytest.raises(MeasureError, match="not inside the run"):
        measure.largest_difference(time, gate, channel, 15e-9, 5e-9)


RX_RUN = """\
* rx bench run
xrx rfp rfn lo0 lo1 lo2 lo3 att0 att1 vcm iref iref_q iref_lo outip outin outqp outqn vdd_tia vss_chip vdd_lo vss_lo tical_rx
.subckt tical_rx rfp rfn lo0 lo1 lo2 lo3 att0 att1 vcm iref_i iref_q iref_lo outip outin outqp outqn vdd vss vdd_lo vss_lo
xmixer rfp rfn g0 {lo1} g2 {lo3} ip in qp qn vss tical_mixer
.ends tical_rx
"""

RX_MIXER = """\
.subckt tical_mixer rfp rfn g0 g1 g2 g3 ip in qp qn vss
xsw0_p rfp g0 ip vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15
xsw0_n rfn g0 in vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15
xsw1_p rfp g1 qp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15
xsw1_n rfn g1 qn vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15
xsw2_p rfp g2 in vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15
xsw2_n rfn g2 ip vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15
xsw3_p rfp g3 qn vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15
xsw3_n rfn g3 qp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15
xcb_ip ip vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends tical_mixer
"""


def rx_run(folder, swapped=False, q_gain=1.0, q_cm=0.0):
    """A settled receiver: 90 mV at 10 MHz and 45 mV at 20 MHz on both channels, Q leading by 90 degrees.

    swapped exchanges the g1 and g3 lines at the mixer, which inverts Q. qn sits 50 mV low, so the
    largest oxide voltage is a gate's top against qn.
    """
    # the pulses' corners as samples, so that a coarse grid keeps them exact
    delays = [phase * LO_PERIOD / 4 + lag for phase in range(4) for lag in (0.0, 30e-12)]
    offsets = [0.0, LO_EDGE, LO_PERIOD / 4, LO_PERIOD / 4 + LO_EDGE, 0.28 * LO_PERIOD, 0.28 * LO_PERIOD + LO_EDGE]
    corners = np.add.outer(np.add.outer(np.arange(481) * LO_PERIOD, delays), offsets).ravel()
    time = np.union1d(np.linspace(0, 200e-9, 20001), np.clip(corners, 0, 200e-9))
    columns = {"time": time}
    for phase in range(4):
        columns[f"v(lo{phase})"] = pulse(time, 0.0, 1.8, phase * LO_PERIOD / 4)
        # the chain's delay, and on-times of 26.1% at vcm + 0.6 V
        columns[f"v(xrx.g{phase})"] = pulse(time, 0.645, 2.33, phase * LO_PERIOD / 4 + 30e-12, width=0.28 * LO_PERIOD)
    tone = 2 * math.pi * time
    sign = -1 if swapped else 1
    channel_i = 0.09 * np.sin(10e6 * tone) + 0.045 * np.sin(20e6 * tone)
    channel_q = sign * q_gain * (0.09 * np.cos(10e6 * tone) + 0.045 * np.cos(20e6 * tone))
    for name, differential, offset in [("i", channel_i, 0.0), ("q", channel_q, q_cm)]:
        columns[f"v(out{name}p)"] = 0.9 + offset + differential / 2
        columns[f"v(out{name}n)"] = 0.9 + offset - differential / 2
    columns["v(vcm_bench)"] = np.full_like(time, 0.9)
    columns["v(xrx.vlo)"] = np.full_like(time, 1.1)
    columns["lo_supply_power"] = 3.6e-3 + 2e-3 * np.sin(2 * math.pi * 2.4e9 * time)
    columns["lo_pin_power"] = np.full_like(time, 40e-6)
    for node in ["rfp", "rfn"]:
        columns[f"v({node})"] = 0.9 + 0.01 * np.sin(2 * math.pi * 2.41e9 * time)
    for node in ["ip", "in", "qp", "qn"]:
        columns[f"v(xrx.{node})"] = np.full_like(time, 0.9)
    columns["v(xrx.qn)"] = np.full_like(time, 0.85)
    write_table(folder / "rx.dat", list(columns), list(columns.values()))
    (folder / "levels.txt").write_text("vdd_level = 1.8\nvcm_level = 0.9\nrf_amplitude = 1e-4\n")
    lines = {"lo1": "g3", "lo3": "g1"} if swapped else {"lo1": "g1", "lo3": "g3"}
    (folder / "run.sp").write_text(RX_RUN.format(**lines))
    (folder / "cells.spice").write_text(RX_MIXER)


def test_rx_figures(tmp_path):
    rx_run(tmp_path)
    figures = post_rx.compute(tmp_path)
    for channel in "iq":
        assert figures[f"conversion_{channel}_db"] == pytest.approx(measure.db(900), abs=1e-3)
        assert figures[f"conversion_{channel}_20_db"] == pytest.approx(measure.db(450), abs=1e-3)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=1e-3)
    assert figures["iq_phase_20_deg"] == pytest.approx(90.0, abs=1e-3)
    assert figures["iq_gain_db"] == pytest.approx(0.0, abs=1e-4)
    on_time = 100 * (0.28 * LO_PERIOD - LO_EDGE + 2 * LO_EDGE * (2.33 - 1.5) / (2.33 - 0.645)) / LO_PERIOD
    for phase in range(4):
        assert figures[f"on_time{phase}_pct"] == pytest.approx(on_time, abs=1e-6)
        assert figures[f"lo_duty{phase}_pct"] == pytest.approx(25.0, abs=1e-6)
    assert figures["on_time_pct"] == pytest.approx(on_time, abs=1e-6)
    # above vcm + 0.5 V each edge is 0.6 of the way from its foot, and each pulse 3% of a period late in falling
    overlap = 0.03 * LO_PERIOD + LO_EDGE * (1 - 2 * (1.4 - 0.645) / (2.33 - 0.645))
    assert figures["overlap_ps"] == pytest.approx(1e12 * overlap, abs=1e-3)
    assert figures["oxide_v"] == pytest.approx(2.33 - 0.85, abs=1e-6)
    assert figures["oxide_settled_v"] == pytest.approx(2.33 - 0.85, abs=1e-6)
    assert figures["lo_power_mw"] == pytest.approx(3.6, abs=1e-4)
    assert figures["lo_pin_power_mw"] == pytest.approx(0.04, abs=1e-9)
    assert figures["cm_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vlo_above_vcm_mv"] == pytest.approx(200.0, abs=1e-6)


def test_rx_swapped_lo_reads_minus_90(tmp_path):
    rx_run(tmp_path, swapped=True, q_gain=10 ** (0.2 / 20), q_cm=-4e-3)
    figures = post_rx.compute(tmp_path)
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=1e-3)
    assert figures["iq_gain_db"] == pytest.approx(0.2, abs=1e-4)
    assert figures["conversion_db"] == pytest.approx(measure.db(900) + 0.2, abs=1e-3)
    assert figures["cm_error_q_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("name, edit, says", [
    ("rx.dat", None, r"rx\.dat.*can't read"),
    ("levels.txt", None, r"levels\.txt.*can't read"),
    ("cells.spice", None, r"cells\.spice.*can't read"),
    ("rx.dat", lambda text: text.replace("v(xrx.g2)", "v(xrx.g9)", 1), r"rx\.dat.*no column v\(xrx\.g2\)"),
    ("cells.spice", lambda text: text.replace("xsw", "*xsw"), "no switches"),
])
def test_rx_missing_or_garbled_fails(tmp_path, name, edit, says):
    rx_run(tmp_path)
    path = tmp_path / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=says):
        post_rx.compute(tmp_path)


def test_rx_dead_channel_fails(tmp_path):
    rx_run(tmp_path, q_gain=0.0)
    with pytest.raises(MeasureError, match="no tone"):
        post_rx.compute(tmp_path)


def test_rx_post_without_data_prints_no_figure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post_rx.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "levels.txt" in done.stderr
    assert "=" not in done.stdout


# receiver records

@pytest.mark.parametrize("text, value", [
    ("10meg", 10e6), ("200u", 200e-6), ("1.1e-6", 1.1e-6), ("4.5", 4.5), ("3MEG", 3e6), ("1m", 1e-3), ("20ns", 20e-9),
])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{rf_amplitude}", "", "meg"])
def test_spice_number_rejects_the_rest(text):
    with pytest.raises(MeasureError, match="not a number"):
        measure.spice_number(text)


def test_deck_parameters_first_line_counts(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.param run_end=1.1u\n.param tone_c_offset=3meg tone_c_amplitude=200u\n"
                    ".param run_end=200n\n.param tone_a_amplitude={rf_amplitude}\n")
    assert measure.read_parameters(deck, ["run_end", "tone_c_offset", "tone_c_amplitude"]) == pytest.approx([1.1e-6, 3e6, 200e-6])
    with pytest.raises(MeasureError, match="tone_a_amplitude is '{rf_amplitude}'"):
        measure.read_parameters(deck, ["tone_a_amplitude"])
    with pytest.raises(MeasureError, match="no .param tone_b_offset"):
        measure.read_parameters(deck, ["tone_b_offset"])


def test_image_rejection_of_small_errors():
    # about 4 / (gain error^2 + phase error^2) for small errors
    gain, phase = 10 ** (0.1 / 20), 91.0
    approximate = 10 * math.log10(4 / ((gain - 1) ** 2 + math.radians(1) ** 2))
    assert measure.image_rejection_db(gain, phase) == pytest.approx(approximate, abs=0.05)
    assert measure.image_rejection_db(gain, phase) == pytest.approx(39.614, abs=0.001)
    assert measure.image_rejection_db(1.0, 89.0) == pytest.approx(measure.image_rejection_db(1.0, 91.0))


def test_image_rejection_of_swapped_phase_is_negative():
    assert measure.image_rejection_db(10 ** (0.1 / 20), -89.0) == pytest.approx(-measure.image_rejection_db(10 ** (0.1 / 20), 89.0))
    assert measure.image_rejection_db(1.0, -90.0 + 1.0) < -30


@pytest.mark.parametrize("gain, phase, says", [
    (1.0, 90.0, "match exactly"), (0.0, 90.0, "positive gain"), (-1.0, 90.0, "positive gain"), (math.nan, 90.0, "positive gain"),
])
def test_image_rejection_that_cant_be_had_fails(gain, phase, says):
    with pytest.raises(MeasureError, match=says):
        measure.image_rejection_db(gain, phase)


def test_level_interpolated_in_db():
    assert measure.level_at([0, 4, 8], [-50, -42, -35], -40) == (pytest.approx(4 + 2 / 7 * 4), "interpolated")
    assert measure.level_at([0, 6], [-60, -48], -40) == (pytest.approx(10), "extrapolated")
    assert measure.level_at([0, 6], [-30, -20], -40) == (pytest.approx(-6), "extrapolated")


@pytest.mark.parametrize("levels, values, says", [
    ([0], [-40], "two runs"), ([0, 6], [-50, -50], "alike"), ([6, 0], [-50, -40], "do not rise"), ([0, 6], [-50, math.nan], "nan"),
])
def test_level_that_cant_be_found_fails(levels, values, says):
    with pytest.raises(MeasureError, match=says):
        measure.level_at(levels, values, -40)
