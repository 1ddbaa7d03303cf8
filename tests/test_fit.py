"""Tests of the extrinsic capacitance fit and the extraction reader."""

import json
import shutil
from pathlib import Path

import pytest

from flow import device, fit, model
from flow.extract import ExtractionError, check_device, extract, read_extraction
from flow.spice import ToolError

CASES = Path(__file__).parent / "cases"


def known():
    data = json.loads((CASES / "fit_known.json").read_text())
    return data["coefficients_ff_per_um"], data["samples"]


# recovery of known coefficients

def test_recovers_known_coefficients():
    truth, samples = known()
    coefficients, residuals = model.fit(samples)
    for key, value in truth.items():
        assert coefficients[key] == pytest.approx(value, rel=1e-3), key
    assert max(residuals.values()) < 1e-3


@pytest.mark.parametrize("key", model.COEFFICIENTS)
def test_doubled_coefficient_is_seen(key):
    truth, samples = known()
    doubled = dict(truth, **{key: 2 * truth[key]})
    data = [dict(s, **model.extrinsic(doubled, s["length"], s["finger_width"], s["fingers"])) for s in samples]
    coefficients, _ = model.fit(data)
    assert coefficients[key] == pytest.approx(2 * truth[key], rel=1e-3)
    assert coefficients[key] != pytest.approx(truth[key], rel=0.2)


def test_more_sizes_than_unknowns_are_least_squares():
    truth, samples = known()
    extra = {"length": 0.25, "finger_width": 0.5, "fingers": 6}
    extra.update(model.extrinsic(truth, 0.25, 0.5, 6))
    coefficients, _ = model.fit(samples + [extra])
    for key, value in truth.items():
        assert coefficients[key] == pytest.approx(value, rel=1e-3), key


# drain and source exchanged

def test_swapped_cgd_and_cgs_columns_fail():
    _, samples = known()
    swapped = [dict(s, cgd=s["cgs"], cgs=s["cgd"]) for s in samples]
    with pytest.raises(model.FitError, match="exchanged"):
        model.fit(swapped)


def test_swapped_end_terms_fail():
    truth, samples = known()
    swapped = []
    for s in samples:
        width = s["finger_width"] * s["fingers"]
        drains, sources = model.drain_regions(s["fingers"]), model.source_regions(s["fingers"])
        swapped.append(dict(
            s,
            cgd=truth["k1_cgd"] * width + truth["k2_cgd"] * s["length"] * sources,
            cgs=truth["k1_cgs"] * width + truth["k2_cgs"] * s["length"] * drains,
        ))
    with pytest.raises(model.FitError):
        model.fit(swapped)


def test_end_term_counts_follow_equations():
    assert list(model.drain_regions([1, 2, 3, 4, 8])) == [1, 1, 2, 2, 4]
    assert list(model.source_regions([1, 2, 3, 4, 8])) == [1, 2, 2, 3, 5]


# bad input

def test_two_sizes_are_refused():
    _, samples = known()
    with pytest.raises(model.FitError, match="three"):
        model.fit(samples[:2])


def test_sizes_that_do_not_separate_terms_are_refused():
    _, samples = known()
    # one finger width: total width and drain count both follow the finger count
    one_width = [dict(samples[0], fingers=n, finger_width=1.0) for n in (2, 4, 8)]
    with pytest.raises(model.FitError, match="separate"):
        model.fit(one_width)


def test_negative_extrinsic_value_is_refused():
    _, samples = known()
    bad = [dict(samples[0], cds=-0.1)] + samples[1:]
    with pytest.raises(model.FitError, match="positive"):
        model.fit(bad)


def test_missing_extraction_names_file(tmp_path):
    missing = tmp_path / "fit_nf4_w4.spice"
    with pytest.raises(ExtractionError, match="fit_nf4_w4.spice"):
        read_extraction(missing)


def test_garbled_extraction_names_file_and_line():
    with pytest.raises(ExtractionError, match=r"extraction_garbled.spice:5"):
        read_extraction(CASES / "extraction_garbled.spice")


def test_extraction_without_device_fails():
    with pytest.raises(ExtractionError, match="no device"):
        read_extraction(CASES / "extraction_no_device.spice")


def test_extraction_reader():
    extraction = read_extraction(CASES / "extraction_nf2.spice")
    assert len(extraction.devices) == 2
    assert extraction.devices[0].params["w"] == pytest.approx(2.0)
    gate_drain = [c for c in extraction.capacitors if {c[1], c[2]} == {"gate", "drain"}]
    assert gate_drain[0][3] == pytest.approx(0.14289e-15)
    check_device(extraction, 0.25, 2.0, 2)


@pytest.mark.parametrize("length, finger_width, fingers", [(0.5, 2.0, 2), (0.25, 1.0, 2), (0.25, 2.0, 4)])
def test_extraction_that_differs_from_drawing_fails(length, finger_width, fingers):
    extraction = read_extraction(CASES / "extraction_nf2.spice")
    with pytest.raises(ExtractionError):
        check_device(extraction, length, finger_width, fingers)


# gate resistance, Eq. (3)

KIT = model.Resistances(poly_sheet=48.2, poly_contact=145.0, met1_sheet=0.124, mcon=9.3, corner="nom")


def test_gate_resistance_against_hand_calculation():
    # L 0.5, 8 fingers of 4 um: pitch 0.79 um, strap 0.23 um wide, poly 0.32 um from diffusion to strap end
    terms = model.gate_resistance(KIT, device.geometry(0.5, 4.0, 8))
    hand = {
        "strap": 0.124 * 8 * 0.79 / 0.23 / 3,
        "mcon": 9.3 / 8,
        "licon": 145.0 / 8,
        "poly_ends": 48.2 * 0.32 / (0.5 * 8),
        "channel": 48.2 * 4.0 / (3 * 0.5 * 8),
    }
    for key, value in hand.items():
        assert terms[key] == pytest.approx(value, rel=0.02), key
    assert terms["total"] == pytest.approx(sum(hand.values()), rel=0.02)
    assert set(terms) == set(model.GATE_TERMS)


def test_gate_resistance_scales_with_fingers():
    few = model.gate_resistance(KIT, device.geometry(0.25, 4.0, 2))
    many = model.gate_resistance(KIT, device.geometry(0.25, 4.0, 4))
    assert many["channel"] == pytest.approx(few["channel"] / 2)
    assert many["licon"] == pytest.approx(few["licon"] / 2)
    assert many["strap"] == pytest.approx(2 * few["strap"])


def test_finger_width_under_model_range_is_refused():
    with pytest.raises(ValueError, match="0.42"):
        device.geometry(0.25, 0.4, 4)


# every device kind

KINDS = [("n", "lvt"), ("n", "svt"), ("p", "lvt"), ("p", "svt")]


def covered(cell, layer, corners):
    x0, y0, x1, y1 = corners
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (px0, py0), (px1, py1) = polygon.bounding_box()
        if px0 <= x0 + 1e-6 and py0 <= y0 + 1e-6 and x1 <= px1 + 1e-6 and y1 <= py1 + 1e-6:
            return True
    return False


@pytest.mark.parametrize("polarity, flavour", KINDS)
@pytest.mark.parametrize("length, finger_width, fingers", [(0.5, 4.835, 16), (0.35, 0.42, 1), (1.0, 10.0, 3)])
def test_every_kind_draws_with_its_terminals(polarity, flavour, length, finger_width, fingers):
    cell = device.draw_mos(polarity, flavour, length, finger_width, fingers)
    found = device.terminals(polarity, flavour, length, finger_width, fingers)
    (cx0, cy0), (cx1, cy1) = cell.bounding_box()
    assert found["bbox"] == pytest.approx((cx0, cy0, cx1, cy1))
    expected = {"gate": device.MET1, "drain": device.MET2, "source": device.MET1, "body": device.MET1}
    labels = {label.text: label for label in cell.labels}
    for terminal, layer in expected.items():
        assert found[terminal], terminal
        for claimed, corners in found[terminal]:
            assert claimed == layer, terminal
            assert cx0 <= corners[0] < corners[2] <= cx1 and cy0 <= corners[1] < corners[3] <= cy1, terminal
            assert covered(cell, claimed, corners), terminal
        x, y = labels[terminal].origin
        assert any(c[0] <= x <= c[2] and c[1] <= y <= c[3] for _, c in found[terminal]), terminal
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert (device.NWELL in layers) == (polarity == "p")
    assert (device.LVTN in layers) == (flavour == "lvt")


def test_unknown_kind_and_short_lvt_pmos_are_refused():
    with pytest.raises(ValueError, match="polarity"):
        device.draw_mos("x", "lvt", 0.5, 1.0, 2)
    with pytest.raises(ValueError, match="flavour"):
        device.draw_mos("n", "hvt", 0.5, 1.0, 2)
    with pytest.raises(ValueError, match="0.35"):
        device.draw_mos("p", "lvt", 0.15, 1.0, 2)


def test_fit_length_is_the_pair_length_and_skips_the_pair():
    assert fit.LENGTH == 0.5
    assert (16, 4.835) not in fit.SIZES
    assert len(fit.SIZES) >= 3


# with the tools: Magic's full DRC on one small device of each polarity

@pytest.mark.parametrize("polarity, flavour, length, finger_width, fingers",
                         [("n", "lvt", 0.15, 0.42, 2), ("p", "svt", 0.35, 1.0, 3)])
def test_small_devices_pass_magic_drc(tmp_path, polarity, flavour, length, finger_width, fingers):
    if shutil.which("magic") is None:
        raise ToolError("magic not found on PATH; this test needs it")
    cell = device.draw_mos(polarity, flavour, length, finger_width, fingers)
    gds = tmp_path / f"{cell.name}.gds"
    device.write_gds(cell, gds)
    netlist, drc_count = extract(gds, cell.name, tmp_path)
    assert drc_count == 0, (tmp_path / f"{cell.name}.magic.log").read_text()
    check_device(read_extraction(netlist), length, finger_width, fingers,
                 model=device.MODELS[(polarity, flavour)])


# with the tools: one size drawn, extracted and simulated

def test_drawn_device_extracts_and_fits_its_terms(tmp_path):
    for tool in ("magic", "ngspice"):
        if shutil.which(tool) is None:
            raise ToolError(f"{tool} not found on PATH; this test needs it")
    sample = fit.measure(4, 1.0, tmp_path)
    assert sample["fingers"] == 4
    for term in model.TERMS:
        assert 0 < sample[term] < sample[term + "_bare"] + 5, term
    assert sample["cgs"] > sample["cgd"]
