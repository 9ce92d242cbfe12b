"""The row template against the rule table and doc/template.md."""

import re
from pathlib import Path

import pytest

from ocelx import rules, template
from ocelx.cells import CELLS
from ocelx.lef import pin_groups, read_cdl_pins
from ocelx.primitives import LAYERS, RULES, TEMPLATE

DOC = Path(__file__).resolve().parents[1] / "doc" / "template.md"
NUMBER = r"-?\d+(?:\.\d+)?"


def documented(path=DOC):
    rows = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0] not in ("Item", "---"):
            rows[cells[0]] = (cells[1], cells[2])
    return rows


def numbers(text):
    return [float(value) for value in re.findall(NUMBER, text)]


def expected(derived):
    return {
        "Grid": [derived.grid],
        "Horizontal track pitch": [derived.horizontal_pitch],
        "Vertical track pitch": [derived.vertical_pitch],
        "Site width": [derived.site_width],
        "Vertical track offset": [derived.vertical_track_offset],
        "Row height": [derived.row_height],
        "Rail width": [derived.rail_width],
        "Pin tracks": [min(derived.pin_tracks), max(derived.pin_tracks)],
        "NMOS wiring track": [derived.nmos_wiring_track],
        "PMOS wiring track": [derived.pmos_wiring_track],
        "NWell edge": [derived.nwell_edge],
        "pSD edge": [derived.psd_edge],
        "NMOS band": list(derived.nmos_band),
        "PMOS band": list(derived.pmos_band),
        "NWell tie band": list(derived.ntap_band),
        "Substrate tie band": list(derived.ptap_band),
        "Side margin": [derived.side_margin],
        "Gate length": [derived.gate_length],
        "Smallest device width": [derived.min_width],
        "End extension": [derived.end_extension],
        "Contacted gate space": [derived.contacted_gate_space],
        "Plain gate space": [derived.plain_gate_space],
        "Diffusion break": [derived.diffusion_break],
        "Tap width": [derived.tap_sites],
        "Tap spacing": [derived.tap_pitch_max],
    }


def differences(derived, rows):
    problems = []
    wanted = expected(derived)
    for item in sorted(set(wanted) | set(rows)):
        if item not in rows:
            problems.append(f"{item}: not in doc/template.md")
        elif item not in wanted:
            problems.append(f"{item}: documented but not derived")
        elif numbers(rows[item][0]) != pytest.approx(wanted[item], abs=1e-9):
            problems.append(f"{item}: documented {rows[item][0]}, derived {wanted[item]}")
    return problems


def test_document_matches_table():
    assert not differences(template.derive(rules.load()), documented())


def stated(text):
    return [float(value) for value in re.findall(rf"(?:=|\()\s*({NUMBER}) um", text)]


def test_rule_minimums_in_document():
    rows = documented()
    derived = template.derive()
    assert stated(rows["Horizontal track pitch"][1]) == pytest.approx([derived.horizontal_pitch_min])
    assert stated(rows["Vertical track pitch"][1]) == pytest.approx([derived.vertical_pitch_min])
    window = stated(rows["pSD edge"][1])
    assert window == pytest.approx([derived.nmos_band[1] + RULES["pSD.j1"],
                                    derived.pmos_band[0] - RULES["pSD.i1"]])


def test_tap_spacing_meets_latch_up():
    derived = template.derive()
    reach = (derived.tap_pitch_max - derived.min_width) / 2
    assert reach <= min(RULES["LU.a"], RULES["LU.b"])
    assert reach + derived.site_width / 2 > min(RULES["LU.a"], RULES["LU.b"])
    assert f"= {reach:.2f} um" in DOC.read_text()


def test_changed_rule_is_a_difference(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(rules.TABLE.read_text().replace('"M1.b" = {value = 0.18', '"M1.b" = {value = 0.17'))
    problems = differences(template.derive(rules.load(table)), documented())
    assert any(problem.startswith("NMOS band") for problem in problems)


def test_missing_and_unknown_rows_are_differences(tmp_path):
    page = tmp_path / "template.md"
    text = DOC.read_text().replace("| Site width |", "| Site breadth |")
    page.write_text(text)
    problems = differences(template.derive(), documented(page))
    assert "Site width: not in doc/template.md" in problems
    assert "Site breadth: documented but not derived" in problems


def test_band_too_narrow_fails(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(rules.TABLE.read_text().replace('"NW.d1" = {value = 0.62', '"NW.d1" = {value = 1.62'))
    with pytest.raises(template.TemplateError):
        template.derive(rules.load(table))


def test_pin_wires_sit_on_pin_tracks():
    pad = RULES["Cnt.a"] + 2 * RULES["M1.c1"]
    for name, generate in CELLS.items():
        ports = [pin for pin, _ in read_cdl_pins(DOC.parents[1] / "cells" / f"{name}.cdl", name)]
        for pin, shapes in pin_groups(generate(), ports).items():
            if pin in ("VDD", "VSS"):
                continue
            for layer, (x0, y0, x1, y1) in shapes:
                if layer == "Metal1" and x1 - x0 > pad + 1e-9 and x1 - x0 > y1 - y0:
                    track = round((y0 + y1) / 2 / TEMPLATE.horizontal_pitch, 6)
                    assert track in TEMPLATE.pin_tracks, f"{name}: {pin} wire on track {track}"


def test_metal2_sits_on_vertical_tracks():
    for name, generate in CELLS.items():
        number, datatype = LAYERS["Metal2"]
        for polygon in generate().polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                middle = (min(x for x, _ in polygon.points) + max(x for x, _ in polygon.points)) / 2
                track = (middle - TEMPLATE.vertical_track_offset) / TEMPLATE.vertical_pitch
                assert abs(track - round(track)) < 1e-6, f"{name}: Metal2 at x = {middle}"
