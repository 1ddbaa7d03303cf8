"""Tests of the layout engine's flipped units and of the feedback networks' floorplan."""

from dataclasses import replace
from statistics import mean

import gdstk
import pytest

from flow import core, feedback


def test_unit_places_like_its_reference():
    cell = gdstk.Cell("probe")
    cell.add(gdstk.rectangle((0, 0), (4, 10)), gdstk.rectangle((1, 7), (2, 9), layer=1))
    expected = {
        (False, False): (11, 27, 12, 29),
        (True, False): (12, 27, 13, 29),
        (False, True): (11, 21, 12, 23),
        (True, True): (12, 21, 13, 23),
    }
    for (mirrored, flipped), rect in expected.items():
        unit = core.Unit(cell, {}, {}, mirrored=mirrored, flipped=flipped, origin=(10.0, 20.0))
        assert unit.place((1, 7, 2, 9)) == rect
        drawn = gdstk.Cell("top")
        drawn.add(unit.reference())
        (x0, y0), (x1, y1) = drawn.flatten().get_polygons(layer=1, datatype=0)[0].bounding_box()
        assert (x0, y0, x1, y1) == pytest.approx(rect)


def test_flipped_unit_takes_its_terminal_down():
    cell = gdstk.Cell("probe")
    cell.add(gdstk.rectangle((0, 0), (4, 10)))
    gate = [((68, 20), (1, 9, 3, 9.5))]
    assert core.side(core.Unit(cell, {}, {}), "gate", gate) == "up"
    assert core.side(core.Unit(cell, {}, {}, flipped=True), "gate", gate) == "down"


def columns(plan, rows):
    """Column indices of every device's letters over the given rows."""
    found = {}
    for index in rows:
        for pattern, letters in plan.rows[index]:
            for column, letter in enumerate(pattern):
                if letter != "D":
                    found.setdefault(letters[letter], []).append(column - (len(pattern) - 1) / 2)
    return found


def test_every_device_has_whole_units():
    parts = core.read_parts(feedback.FEEDBACK)
    placed = columns(feedback.FEEDBACK, range(len(feedback.FEEDBACK.rows)))
    assert set(placed) == set(parts)
    for name, part in parts.items():
        if "fet" in part.model:
            assert int(part.params["nf"]) % len(placed[name]) == 0, name
            assert int(part.params["nf"]) // len(placed[name]) == 6, name


def test_switches_of_both_sides_share_the_middle():
    for index in (0, 3):
        for name, found in columns(feedback.FEEDBACK, [index]).items():
            assert mean(found) == pytest.approx(0.0), (index, name)


def test_resistor_legs_centre_on_the_array():
    found = columns(feedback.FEEDBACK, [1, 2])
    for side in "pn":
        for leg in ("xr3", "xr2"):
            assert mean(c for name, value in found.items() if name.startswith(leg) and name.endswith(side)
                        for c in value) == pytest.approx(0.0)
        single = [found[f"xrf_{side}"][0], found[f"xr1a_{side}"][0]]
        assert sorted(abs(value) for value in single) == [0.5, 0.5]


def test_port_order_must_match_the_subcircuit():
    plan = replace(feedback.FEEDBACK, ports=("inn", "inp") + feedback.FEEDBACK.ports[2:])
    with pytest.raises(core.LayoutError, match="ports are inp inn"):
        core.read_parts(plan)


def test_missing_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(core.LayoutError, match="no subcircuit tical_feedback"):
        core.read_parts(replace(feedback.FEEDBACK, schematic=(str(empty),)))


def test_oversized_mim_and_split_resistor_are_refused(tmp_path):
    cap = core.Part("xc", "sky130_fd_pr__cap_mim_m3_1", {"top": "a", "bottom": "b"}, {"w": "63.2", "l": "63.2"})
    with pytest.raises(core.LayoutError, match="at most 30 um"):
        core.passive_cells({"xc": cap}, {"xc": 1}, tmp_path)
    resistor = core.Part("xr", "sky130_fd_pr__res_high_po", {"upper": "a", "lower": "b"}, {"w": "5.73", "l": "15.77"})
    with pytest.raises(core.LayoutError, match="one letter"):
        core.passive_cells({"xr": resistor}, {"xr": 2}, tmp_path)


def test_resistor_of_an_undrawn_width_is_refused(tmp_path):
    resistor = core.Part("xr", "sky130_fd_pr__res_high_po", {"upper": "a", "lower": "b"}, {"w": "1.0", "l": "20"})
    with pytest.raises(core.LayoutError, match="not W=1"):
        core.passive_cells({"xr": resistor}, {"xr": 1}, tmp_path)
