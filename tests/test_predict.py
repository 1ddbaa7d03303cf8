"""Tests of the half-circuit Zin prediction and the technique comparison."""

import math
from pathlib import Path

import pytest

from flow import device, model, predict, technique

F = 20e6
S = 2j * math.pi * F
G, M, D, O = ("g", 1), ("m", 1), ("d", 1), ("o", 1)


def two_stage(gm1, gm2, cc, load, rz=0.0):
    """Plain two-stage op-amp with Rf || Cf crossed from each output to the other input."""
    circuit = predict.HalfCircuit()
    circuit.transconductance(D, None, G, None, gm1)
    circuit.transconductance(O, None, D, None, gm2)
    if rz:
        circuit.admittance(D, ("z", 1), 1 / rz)
        circuit.admittance(("z", 1), O, S * cc)
    else:
        circuit.admittance(D, O, S * cc)
    circuit.admittance(O, None, S * load)
    feedback = 1 / 1e3 + S * 8e-12
    circuit.admittance(G, ("o", -1), feedback)
    circuit.admittance(O, ("g", -1), feedback)
    return circuit, feedback


def loaded_gain(gm1, gm2, branch, feedback, load):
    """(gm1 / Yc)(gm2 - Yc)/(gm2 + YL) with the current that Zf carries from the input to the output."""
    yl = feedback + S * load
    return (gm1 * (gm2 - branch) / branch - feedback) / (gm2 + yl)


def test_half_circuit_matches_loaded_two_stage():
    # gm1 1.9 mS, gm2 7.5 mS, Cc 1.8 pF, 1.5 pF load at 20 MHz gives about 192 ohm by hand
    circuit, feedback = two_stage(1.9e-3, 7.5e-3, 1.8e-12, 1.5e-12)
    gain = loaded_gain(1.9e-3, 7.5e-3, S * 1.8e-12, feedback, 1.5e-12)
    expected = 2 / ((1 + gain) * feedback)
    assert predict.input_impedance(circuit) == pytest.approx(expected, rel=1e-9)
    assert abs(expected) == pytest.approx(192, rel=0.01)


def test_nulling_resistor_at_inverse_gm2_removes_the_zero():
    gm2 = 7.5e-3
    circuit, feedback = two_stage(1.9e-3, gm2, 1.8e-12, 1.5e-12, rz=1 / gm2)
    branch = S * 1.8e-12 / (1 + S * 1.8e-12 / gm2)
    gain = loaded_gain(1.9e-3, gm2, branch, feedback, 1.5e-12)
    assert gm2 - branch == pytest.approx(gm2 / (1 + S * 1.8e-12 / gm2))
    assert predict.input_impedance(circuit) == pytest.approx(2 / ((1 + gain) * feedback), rel=1e-9)


def test_swapped_stage_two_sign_is_not_the_same_answer():
    right, _ = two_stage(1.9e-3, 7.5e-3, 1.8e-12, 1.5e-12)
    wrong, _ = two_stage(1.9e-3, -7.5e-3, 1.8e-12, 1.5e-12)
    gap = abs(predict.input_impedance(wrong) - predict.input_impedance(right))
    assert gap > 0.2 * abs(predict.input_impedance(right))


def test_twice_gm1_nearly_halves_zin_when_the_loop_dominates():
    low, _ = two_stage(20e-3, 7.5e-3, 1.8e-12, 1.5e-12)
    high, _ = two_stage(40e-3, 7.5e-3, 1.8e-12, 1.5e-12)
    ratio = abs(predict.input_impedance(low)) / abs(predict.input_impedance(high))
    assert 1.8 < ratio < 2.05


def test_coupling_between_the_sides_loads_a_node_twice():
    circuit = predict.HalfCircuit()
    circuit.admittance(G, None, 1e-3)
    circuit.admittance(G, ("g", -1), S * 1e-12)
    assert circuit.solve()["g"] == pytest.approx(1 / (1e-3 + 2 * S * 1e-12), rel=1e-12)


def test_mosfet_drain_current_follows_gate_and_drain():
    # common source with gds to ground and a 1 mS load: v(d) = -gm v(g) / (gds + 1 mS)
    circuit = predict.HalfCircuit()
    circuit.admittance(G, None, 1.0)
    circuit.admittance(D, None, 1e-3)
    values = {"gm": 4e-3, "gds": 1e-4, "gmbs": 5e-4, "cgg": 0.0, "cgs": 0.0, "cgd": 0.0, "capbd": 0.0, "capbs": 0.0}
    predict.add_mosfet(circuit, {"drain": D, "gate": G, "source": None, "body": None}, values, S)
    voltages = circuit.solve()
    assert voltages["d"] / voltages["g"] == pytest.approx(-4e-3 / 1.1e-3, rel=1e-12)


def test_nets_map_to_their_half_circuit_nodes():
    assert predict.terminal("inp") == ("g", 1)
    assert predict.terminal("inn") == ("g", -1)
    assert predict.terminal("xota_xpair_mp") == ("m", 1)
    assert predict.terminal("xdut.xcore.xota.dn") == ("d", -1)
    assert predict.terminal("xota_zp") == ("z", 1)
    assert predict.terminal("xcmfb_vc") is None
    assert predict.terminal("vbn") is None
    assert predict.terminal("inn", {"inp": "gi"}) == ("gi", -1)


def test_unconnected_half_circuit_fails():
    circuit = predict.HalfCircuit()
    circuit.admittance(G, D, 1e-3)
    with pytest.raises(predict.PredictionError, match="singular"):
        circuit.solve()


def test_wiring_is_read_from_the_extraction(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("* core\nCw0 xota_dp outp 1.5e-15\nCw1 inp vss 40f\n")
    assert predict.wiring(path) == [("xota_dp", "outp", pytest.approx(1.5e-15)), ("inp", "vss", pytest.approx(4e-14))]
    assert predict.wiring(tmp_path / "none.spice") is None


def test_garbled_wiring_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("Cw0 xota_dp outp\n")
    with pytest.raises(predict.PredictionError, match="cannot read"):
        predict.wiring(path)
    path.write_text("Cw0 xota_dp outp 1.5q\n")
    with pytest.raises(predict.PredictionError, match="cannot read the value"):
        predict.wiring(path)


def test_missing_pair_netlist_fails(tmp_path):
    with pytest.raises(predict.PredictionError, match="schematic missing"):
        predict.instances(tmp_path / "tical_pair.spice")


def test_li1_strap_resistance_against_hand_calculation():
    kit = model.Resistances(poly_sheet=48.2, poly_contact=145.0, met1_sheet=0.124, mcon=9.3, corner="nom",
                            li_sheet=12.8)
    terms = model.li1_gate_resistance(kit, device.geometry(0.5, 4.0, 8))
    # strap 12.8 * 8 * 0.79 / 0.17 / 3, one mcon, 145/8, (0.085 + 0.235) / 4 * 48.2, 48.2 * 4 / 12
    assert terms["strap"] == pytest.approx(158.62, rel=1e-3)
    assert terms["total"] == pytest.approx(158.62 + 9.3 + 18.125 + 3.856 + 16.067, rel=1e-3)
    assert terms["total"] > 5 * model.gate_resistance(kit, device.geometry(0.5, 4.0, 8))["total"]


def test_signoff_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninput_impedance,ss_hot,107.68,ohm,schematic\n"
                    "input_impedance,fs_hot,120.74,ohm,schematic\n")
    values = technique.read_values(path)
    assert technique.figure(values, "input_impedance", "fs_hot", "run") == 120.74
    with pytest.raises(technique.TechniqueError, match="no noise at ss_hot"):
        technique.figure(values, "noise", "ss_hot", "run")


def test_missing_or_garbled_signoff_values_fail(tmp_path):
    with pytest.raises(technique.TechniqueError, match="missing"):
        technique.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ninput_impedance,ss_hot,n/a\n")
    with pytest.raises(technique.TechniqueError, match="cannot read"):
        technique.read_values(path)


def test_scratch_configuration_points_at_the_scratch_core(tmp_path):
    target = tmp_path / "tical.toml"
    technique.scratch_config(Path("signoff/tical.toml"), target, "build/size_core/tical_pair.spice",
                             "build/technique/gds/tical_core.gds", "build/technique/extracted/merged.spice")
    text = target.read_text()
    assert '"build/size_core/tical_pair.spice", "cells/tical_cmfb.spice"' in text
    assert 'committed = "cells/tical_pair.spice"' in text
    assert "build/gds/tical_core.gds" not in text and "build/technique/gds/tical_core.gds" in text
    assert 'merged = "build/technique/extracted/merged.spice"' in text
    broken = tmp_path / "broken.toml"
    broken.write_text('layout = "elsewhere.gds"\n')
    with pytest.raises(technique.TechniqueError, match="no longer holds"):
        technique.scratch_config(broken, tmp_path / "out.toml", "a", "b", "c")


def test_feedback_and_sink_nets_map_to_their_own_nodes():
    assert predict.terminal("xdut.xfb.l1p") == ("l1", 1)
    assert predict.terminal("xdut.xfb.l2n") == ("l2", -1)
    assert predict.terminal("xdut.xfb.l3p") == ("l3", 1)
    assert predict.terminal("xdut.xsink.bn") == ("b", -1)
    assert predict.terminal("en1_b") is None
    assert predict.terminal("en3") is None


def switch_values(gds, junction=0.0):
    return {"gm": 0.0, "gds": gds, "gmbs": 0.0, "cgg": 0.0, "cgs": 0.0, "cgd": 0.0, "capbd": junction, "capbs": 0.0}


def test_switched_branches_at_code_zero():
    # leg 2's slice in series with its on switch, and leg 1's slice behind an off switch whose drain junction loads inp
    parts = [
        predict.Instance("xdut.xfb.xr2a_p", "xr2a_p", "sky130_fd_pr__res_high_po",
                         {"upper": "outn", "lower": "xdut.xfb.l2p", "body": "vss"}, {}),
        predict.Instance("xdut.xfb.xsw2_p", "xsw2_p", "sky130_fd_pr__pfet_01v8_lvt",
                         {"drain": "inp", "gate": "en2_b", "source": "xdut.xfb.l2p", "body": "vdd"}, {}),
        predict.Instance("xdut.xfb.xr1_p", "xr1_p", "sky130_fd_pr__res_high_po",
                         {"upper": "outn", "lower": "xdut.xfb.l1p", "body": "vss"}, {}),
        predict.Instance("xdut.xfb.xsw1_p", "xsw1_p", "sky130_fd_pr__pfet_01v8_lvt",
                         {"drain": "inp", "gate": "en1_b", "source": "xdut.xfb.l1p", "body": "vdd"}, {}),
        predict.Instance("xdut.xload", "xload", "r", {"upper": "outp", "lower": "vss"}, {}, 1e-3),
    ]
    slice_ = {"series": 1 / 966, "first": 0.0, "second": 0.0}
    values = {"xdut.xfb.xr2a_p": slice_, "xdut.xfb.xsw2_p": switch_values(1 / 60),
              "xdut.xfb.xr1_p": slice_, "xdut.xfb.xsw1_p": switch_values(1e-15, 65e-15)}
    zin = predict.input_impedance(predict.half_circuit(parts, values, predict.Layout()))
    # the 1e-3 ohm load holds the outputs at ground, so each side sees 966 + 60 ohm beside 65 fF
    assert zin == pytest.approx(2 / (1 / 1026 + S * 65e-15), rel=1e-6)
    values["xdut.xfb.xsw1_p"] = switch_values(1 / 60, 65e-15)
    both = predict.input_impedance(predict.half_circuit(parts, values, predict.Layout()))
    assert abs(both) == pytest.approx(abs(zin) / 2, rel=0.02)


def test_passive_shunts_come_from_both_fixtures():
    # 1 kohm with 2 fF on its first end and 7 fF on its second, as the two fixtures' sources see it
    series, first, second = 1e-3 + 0j, S * 2e-15, S * 7e-15
    currents = {("vpa", predict.FORWARD): -(series + first), ("vpb", predict.FORWARD): series,
                ("vpa", predict.REVERSE): -(series + second), ("vpb", predict.REVERSE): series}
    found = predict.two_terminal(currents)
    assert found["series"] == pytest.approx(series)
    assert found["first"] == pytest.approx(first)
    assert found["second"] == pytest.approx(second)


def test_top_instance_ties_the_gain_code_low_and_the_enable_high():
    ports = ["inp", "inn", "outp", "outn", "vcm", "iref", "att0", "att1", "en", "vdd", "vss"]
    assert predict.top_instance(ports) == "xdut inp inn outp outn vcm iref 0 0 vdd vdd 0 tical"
    with pytest.raises(predict.PredictionError, match="att0, att1, en"):
        predict.top_instance(["inp", "inn", "outp", "outn", "vcm", "iref", "vdd", "vss"])
