"""Cut gates, stacks on separate diffusion, and the fill cells."""

import pytest

from ocelx.cells import CELLS
from ocelx.primitives import LAYERS, RULES, TEMPLATE, Canvas, DrawingError, Stack, stacks


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            xs = [x for x, _ in polygon.points]
            ys = [y for _, y in polygon.points]
            found.append((min(xs), min(ys), max(xs), max(ys)))
    return found


def cut_stack():
    canvas = Canvas("probe", 3)
    canvas.row_strip()
    return Stack(canvas, gates=[("G", "H")], nmos=["VSS", "L"], pmos=["H", "VDD"])


def test_cut_gate_parts_keep_their_space():
    stack = cut_stack()
    stack.gate_contact(0, 4, side="n")
    stack.gate_contact(0, 6, side="p")
    lower, upper = stack.poly[0, "n"], stack.poly[0, "p"]
    assert upper[0] - lower[1] >= RULES["Gat.b"] - 1e-9


def test_cut_gate_parts_one_track_apart_fail():
    stack = cut_stack()
    stack.gate_contact(0, 4, side="n")
    with pytest.raises(DrawingError, match="Gat.b"):
        stack.gate_contact(0, 5, side="p")


def test_cut_gate_parts_crossed_fail():
    stack = cut_stack()
    stack.gate_contact(0, 6, side="p")
    with pytest.raises(DrawingError, match="Gat.b"):
        stack.gate_contact(0, 7, side="n")


def test_gate_side_only_where_cut():
    with pytest.raises(DrawingError, match="side"):
        cut_stack().gate_contact(0, 4)
    canvas = Canvas("probe", 3)
    stack = Stack(canvas, gates=["A"], nmos=["VSS", "Y"], pmos=["VDD", "Y"])
    with pytest.raises(DrawingError, match="side"):
        stack.gate_contact(0, 6, side="n")


def test_stacks_are_a_break_apart_and_centred():
    canvas = Canvas("probe", 6)
    first, second = stacks(
        canvas,
        dict(gates=["A"], nmos=["VSS", "Y"], pmos=["VDD", "Y"]),
        dict(gates=["Y"], nmos=["VSS", "Z"], pmos=["VDD", "Z"]),
    )
    assert second.activ_x[0] - first.activ_x[1] == pytest.approx(TEMPLATE.diffusion_break)
    left_margin = first.activ_x[0]
    right_margin = canvas.width - second.activ_x[1]
    assert left_margin == pytest.approx(right_margin, abs=TEMPLATE.grid)


def test_stacks_that_do_not_fit_fail():
    island = dict(gates=["A"], nmos=["VSS", "Y"], pmos=["VDD", "Y"])
    with pytest.raises(DrawingError, match="does not fit"):
        stacks(Canvas("probe", 5), island, island)


@pytest.mark.parametrize("name", ["ocx_fill_x1", "ocx_fill_x2"])
def test_fill_cells_hold_no_device(name):
    cell = CELLS[name]()
    drawn = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    allowed = {LAYERS[layer] for layer in
               ("ThickGateOx", "NWell", "pSD", "Metal1", "Metal1.pin", "prBoundary")}
    assert drawn <= allowed
    assert boxes(cell, "NWell") and boxes(cell, "pSD") and boxes(cell, "ThickGateOx")


@pytest.mark.parametrize("name", ["ocx_c2t_x1", "ocx_gc2_x1"])
def test_split_c_elements_cut_no_gate(name):
    cell = CELLS[name]()
    strips = boxes(cell, "Activ")
    bottom = min(box[1] for box in strips)
    top = max(box[3] for box in strips)
    gates = [box for box in boxes(cell, "GatPoly") if box[3] - box[1] > 2 * RULES.Cnt_a]
    assert gates and all(box[1] < bottom and box[3] > top for box in gates)
