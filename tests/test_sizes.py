"""Device sizes: the table, the hand-written CDL and the drawn gates agree."""

import pytest

from ocelx import sizing
from ocelx.cells import CELLS
from ocelx.primitives import LAYERS, TEMPLATE

ROOT = sizing.TABLE.parents[1]


@pytest.mark.parametrize("cell", sorted(sizing.ROLES))
def test_schematic_carries_the_table_sizes(cell):
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    assert sizing.schematic(cell, text) == text


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x1 - x0, 4), round(y1 - y0, 4), round(x0, 4), round(y0, 4)))
    return found


def test_gate_lengths_follow_their_roles():
    sizes = {"length": {"input": 0.50, "feedback": 0.55, "output": 0.60}, "width": {"nmos": 0.30, "pmos": 0.30}}
    cell = CELLS["ocx_c2_x1"](sizes=sizes)
    widths = sorted(width for width, height, _, _ in boxes(cell, "GatPoly") if height > 1)
    assert widths == [0.50, 0.50, 0.50, 0.50, 0.55, 0.60]


def test_strip_widths_follow_the_table():
    sizes = {"length": {"output": 0.45}, "width": {"nmos": 0.40, "pmos": 0.55}}
    cell = CELLS["ocx_inv_x1"](sizes=sizes)
    heights = sorted(height for _, height, _, y in boxes(cell, "Activ") if y > TEMPLATE.nmos_band[0] - 1e-6
                     and height in (0.40, 0.55))
    assert heights == [0.40, 0.55]


def test_cell_grows_only_when_its_stack_needs_it():
    def width(length):
        sizes = {"length": {"input": length, "feedback": length, "output": length}, "width": {"nmos": 0.30, "pmos": 0.30}}
        cell = CELLS["ocx_c2_x1"](sizes=sizes)
        return round((cell.bounding_box()[1][0] - cell.bounding_box()[0][0]) / TEMPLATE.site_width, 4)

    assert width(0.45) == 12
    assert width(0.60) > 12


def test_a_length_under_the_rule_is_refused():
    with pytest.raises(sizing.SizeError, match="Gat.a3"):
        CELLS["ocx_inv_x1"](sizes={"length": {"output": 0.40}, "width": {"nmos": 0.30, "pmos": 0.30}})
