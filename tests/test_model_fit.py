import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import model_fit  # noqa: E402

CASES = Path(__file__).parent / "cases"

# a two-stage op-amp of the size of TICAL's, with a complex output pair and a far pole
KNOWN = {"cc": 1.6e-12, "rz": 520.0, "gm1": 4.4e-3, "g1": 6.3e-5, "c1": 0.8e-12,
         "gm2": 11.5e-3, "g2": 1.0e-3, "c2": 1.3e-12, "g3": 1.0e-3, "c3": 6.0e-14}
FREQ = np.logspace(5, 9, 81)


def fitted(params):
    gain, impedance = model_fit.responses(params, FREQ)
    found, rms = model_fit.fit(FREQ, gain, impedance, {"cc": params["cc"], "rz": params["rz"]})
    return found, rms


def test_known_parameters_recovered():
    found, rms = fitted(KNOWN)
    assert rms < 1e-4
    for name in model_fit.FITTED:
        assert found[name] == pytest.approx(KNOWN[name], rel=0.02), name


def test_halved_gm1_recovered_as_halved():
    found, _ = fitted(dict(KNOWN, gm1=KNOWN["gm1"] / 2))
    assert found["gm1"] == pytest.approx(KNOWN["gm1"] / 2, rel=0.02)


def test_swapped_stage_capacitances_told_apart():
    # the stage-1 node and the output node swap their capacitances, which moves the output pair
    swapped = dict(KNOWN, c1=KNOWN["c2"], c2=KNOWN["c1"])
    found, _ = fitted(swapped)
    assert found["c1"] == pytest.approx(KNOWN["c2"], rel=0.02)
    assert found["c2"] == pytest.approx(KNOWN["c1"], rel=0.02)


def test_poles_in_order():
    poles = model_fit.poles(KNOWN)
    assert poles == sorted(poles)
    # dominant pole of the Miller integrator, from its open-circuit time constants
    p = KNOWN
    tau = (p["c1"] + p["cc"] * (1 + p["gm2"] / p["g2"])) / p["g1"] + (p["c2"] + p["cc"]) / p["g2"]
    assert poles[0] == pytest.approx(1 / (2 * math.pi * tau), rel=0.02)
    assert poles[-1] == pytest.approx(p["g3"] / (2 * math.pi * p["c3"]), rel=0.05)


def test_two_port_recovers_gain_and_output_impedance():
    gain, impedance = model_fit.responses(KNOWN, FREQ)
    vi1, io1 = np.full(len(FREQ), 0.3 + 0.1j), np.full(len(FREQ), -1.0)
    vi2, io2 = np.full(len(FREQ), -0.2j), np.full(len(FREQ), 0.7 + 0.2j)
    first = (vi1, gain * vi1 - impedance * io1, io1)
    second = (vi2, gain * vi2 - impedance * io2, io2)
    found_gain, found_impedance = model_fit.two_port(first, second)
    assert np.allclose(found_gain, gain) and np.allclose(found_impedance, impedance)


def test_cubic_scaled_from_trial():
    # a memoryless cubic i = gm1 v - gm3 v^3 under tones a and b gives 3/4 gm3 a^2 b at 2fa - fb
    a, b, gm3 = 0.02, 0.02, 0.07

    def product(coefficient):
        return 0.75 * coefficient * a * a * b

    assert model_fit.scaled_coefficient(0.4, product(0.4), product(gm3)) == pytest.approx(gm3)
    assert model_fit.scaled_coefficient(0.4, product(0.4), product(2 * gm3)) == pytest.approx(2 * gm3)


def test_white_and_flicker_recovered():
    freq = np.logspace(5, 7, 41)
    white, corner = model_fit.white_and_corner(freq, 2e-17 * (1 + 3e5 / freq))
    assert white == pytest.approx(2e-17, rel=1e-6) and corner == pytest.approx(3e5, rel=1e-6)


def test_fit_refuses_nan():
    gain, impedance = model_fit.responses(KNOWN, FREQ)
    gain[4] = np.nan
    with pytest.raises(model_fit.FitError, match="nan"):
        model_fit.fit(FREQ, gain, impedance, {"cc": KNOWN["cc"], "rz": KNOWN["rz"]})


def test_missing_transistor_result_named(tmp_path):
    with pytest.raises(measure.MeasureError, match="t_mixer.dat"):
        model.read_transistor(tmp_path)


def test_garbled_transistor_result_named(tmp_path):
    (tmp_path / "t_mixer.dat").write_text((CASES / "model_mixer_garbled.dat").read_text())
    with pytest.raises(measure.MeasureError, match="t_mixer.dat"):
        model.read_transistor(tmp_path)


def test_zt_error_known_answer():
    transistor = np.full(len(FREQ), 2000.0 + 0j)
    assert model.zt_error(FREQ, transistor, transistor * 10 ** (0.5 / 20)) == pytest.approx(0.5, rel=1e-9)
    assert model.zt_error(FREQ, transistor, transistor / 2) == pytest.approx(6.0206, rel=1e-4)


def test_zt_error_takes_the_largest_of_either_sign_inside_the_band():
    transistor = np.full(len(FREQ), 2000.0 + 0j)
    low, high = np.argmin(np.abs(FREQ - 1e6)), np.argmin(np.abs(FREQ - 1e7))
    for first, second in ((0.3, -0.7), (-0.7, 0.3), (0.7, -0.3), (-0.3, 0.7)):
        model_zt = transistor.copy()
        model_zt[low] *= 10 ** (first / 20)
        model_zt[high] *= 10 ** (second / 20)
        # 9 dB at 1 GHz lies outside the compared band
        model_zt[-1] *= 10 ** (9 / 20)
        assert model.zt_error(FREQ, transistor, model_zt) == pytest.approx(0.7, rel=1e-9)


def test_zt_error_refuses_nan_and_an_empty_band():
    transistor = np.full(len(FREQ), 2000.0 + 0j)
    broken = transistor.copy()
    broken[10] = np.nan
    with pytest.raises(model.BenchError, match="nan"):
        model.zt_error(FREQ, transistor, broken)
    with pytest.raises(model.BenchError, match="no frequency"):
        model.zt_error(FREQ, transistor, transistor, band=(2e9, 3e9))


def test_missing_garbled_or_shifted_code_sweep_named(tmp_path):
    freq = np.logspace(5, 9, 81)
    with pytest.raises(measure.MeasureError, match="t_code3.dat"):
        model.response(tmp_path / "t_code3.dat", freq)
    (tmp_path / "t_code3.dat").write_text((CASES / "model_mixer_garbled.dat").read_text())
    with pytest.raises(measure.MeasureError, match="t_code3.dat"):
        model.response(tmp_path / "t_code3.dat", freq)
    rows = "\n".join(f"{f:.10e} 1 0 {250 + k} 0" for k, f in enumerate(freq[:-1]))
    header = " frequency v(inp,inn) v(inp,inn) v(outp,outn) v(outp,outn)\n"
    (tmp_path / "model_code3.dat").write_text(header + rows + "\n")
    with pytest.raises(measure.MeasureError, match="model_code3.dat"):
        model.response(tmp_path / "model_code3.dat", freq)
    assert model.response(tmp_path / "model_code3.dat", freq[:-1])[3] == pytest.approx(253)
