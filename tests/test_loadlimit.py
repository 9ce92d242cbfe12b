"""Output load limits: the crossing, the choice over curves, and the check of the committed Liberty."""

import re
from pathlib import Path

import pytest

from ocelx import libertyfile
from ocelx.characterise import loadlimit

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = sorted((ROOT / "lib").glob("*.lib"))
LOADS = [0.001, 0.002, 0.004, 0.008]


def test_crossing_interpolates_between_loads():
    assert loadlimit.crossing(LOADS, [1.0, 2.0, 3.0, 4.0], 2.5) == pytest.approx(0.003)


def test_curve_under_the_limit_reaches_the_largest_load():
    assert loadlimit.crossing(LOADS, [1.0, 2.0, 3.0, 3.2], 3.2) == 0.008


def test_least_crossing_is_taken_in_either_order():
    early, late = [1.0, 3.0, 5.0, 7.0], [1.0, 2.0, 3.0, 4.0]
    assert loadlimit.max_capacitance([early, late], LOADS, 3.2) == 0.0022
    assert loadlimit.max_capacitance([late, early], LOADS, 3.2) == 0.0022


@pytest.mark.parametrize("upper", [3.2675585, 3.9, 3.27])
def test_limit_is_rounded_down(upper):
    curve = [1.0, 3.0, upper, 9.0]
    exact = loadlimit.crossing(LOADS, curve, 3.2)
    limit = loadlimit.max_capacitance([curve], LOADS, 3.2)
    assert limit <= exact < limit + 1e-5


@pytest.mark.parametrize("loads, values", [
    (LOADS, [1.0, 2.0, 3.0]),
    ([0.001, 0.004, 0.002, 0.008], [1.0, 2.0, 3.0, 4.0]),
    ([0.001], [1.0]),
])
def test_garbled_curve_fails(loads, values):
    with pytest.raises(loadlimit.LoadLimitError):
        loadlimit.crossing(loads, values, 3.2)


def test_curve_past_the_limit_at_the_smallest_load_fails():
    with pytest.raises(loadlimit.LoadLimitError):
        loadlimit.crossing(LOADS, [3.3, 3.4, 3.5, 3.6], 3.2)


def test_no_curves_fail():
    with pytest.raises(loadlimit.LoadLimitError):
        loadlimit.max_capacitance([], LOADS, 3.2)


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.name)
def test_committed_liberty_keeps_every_limit_inside_its_tables(library):
    assert loadlimit.check(library) == []


def test_every_timed_output_and_input_has_its_limit():
    for library in LIBRARIES:
        for cell in libertyfile.read(library).children("cell"):
            for pin in cell.children("pin"):
                timed = pin.children("timing") and any(t.children("rise_transition") for t in pin.children("timing"))
                if pin.attributes.get("direction") == "output" and timed:
                    assert "max_capacitance" in pin.attributes, f"{cell.name}/{pin.name}"
            if any(pin.attributes.get("direction") == "output" and pin.children("timing")
                   for pin in cell.children("pin")):
                for pin in cell.children("pin"):
                    if pin.attributes.get("direction") == "input":
                        assert pin.number("max_transition") == 3.2, f"{cell.name}/{pin.name}"


def bound_pins(library):
    """Output pins whose limit is set by a transition, with their limit."""
    found = []
    for cell in libertyfile.read(library).children("cell"):
        for pin in cell.children("pin"):
            if "max_capacitance" in pin.attributes and pin.number("max_capacitance") < 0.064:
                found.append((cell.name, pin.name, pin.attributes["max_capacitance"]))
    return found


def raised(library, tmp_path, cell, pin, old, new):
    text = library.read_text()
    start = text.index(f"cell ({cell})")
    start = text.index(f"pin ({pin})", start)
    head, tail = text[:start], text[start:]
    assert f"max_capacitance : {old};" in tail
    path = tmp_path / library.name
    path.write_text(head + tail.replace(f"max_capacitance : {old};", f"max_capacitance : {new};", 1))
    return path


def test_limit_just_past_the_crossing_fails(tmp_path):
    # The limit is the least crossing over both corners, so raised in both files one of them must fail
    pins = sorted({pin for library in LIBRARIES for pin in bound_pins(library)})
    assert pins, "no output limit is set by a transition, so the case has nothing to raise"
    for cell, pin, old in pins:
        problems = []
        for library in LIBRARIES:
            folder = tmp_path / f"{cell}_{pin}"
            folder.mkdir(exist_ok=True)
            # Two steps of the written precision, since rounding down takes off less than one
            problems += loadlimit.check(raised(library, folder, cell, pin, old, f"{float(old) + 0.00002:.5f}"))
        assert any(f"{cell}/{pin}" in problem and "past the axis" in problem for problem in problems), problems


def test_limit_past_the_largest_load_fails(tmp_path):
    library = LIBRARIES[0]
    cell = libertyfile.read(library).child("cell", "ocx_c2r_x1")
    old = cell.child("pin", "Q").attributes["max_capacitance"]
    path = raised(library, tmp_path, "ocx_c2r_x1", "Q", old, "0.06500")
    assert any("outside the loads" in problem or "past the axis" in problem for problem in loadlimit.check(path))


def test_missing_limits_fail(tmp_path):
    text = LIBRARIES[0].read_text()
    path = tmp_path / "cells.lib"
    path.write_text(re.sub(r"\n *max_capacitance : [\d.]+;", "", text, count=1))
    assert any("no max_capacitance" in problem for problem in loadlimit.check(path))
    path.write_text(re.sub(r"\n *max_transition : [\d.]+;", "", text, count=1))
    assert any("no max_transition" in problem for problem in loadlimit.check(path))


def test_missing_or_garbled_liberty_fails(tmp_path):
    assert loadlimit.main([str(tmp_path / "absent.lib")]) == 1
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARIES[0].read_text()[:5000])
    assert loadlimit.main([str(garbled)]) == 1


def test_inverter_limit_matches_a_simulation(tmp_path):
    # The binding edge of ocx_inv_x1/Y is its rise at ss from the slowest input, so one transient
    # there at max_capacitance must come out at the axis end, where the table interpolates linearly
    from ocelx.characterise import table
    library = ROOT / "lib" / "ocelx_ss_3p00V_125C.lib"
    load = libertyfile.read(library).child("cell", "ocx_inv_x1").child("pin", "Y").number("max_capacitance")
    result = table.characterise("ocx_inv_x1", "A", "ss", tmp_path, points={"limit": (3.2, load)})
    rise = [edge["transition"] for edge in result["points"]["limit"]["edges"] if edge["output"] == "rise"]
    assert rise and abs(rise[0] - 3.2) < 0.03 * 3.2, rise
