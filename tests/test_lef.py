"""LEF writer: pin order from the CDL, pins from labelled shapes."""

import gdstk
import pytest

from ocelx import lef
from ocelx.__main__ import write_gds
from ocelx.primitives import LAYERS, TEMPLATE


def rectangle(cell, layer, box):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))


def label(cell, layer, text, point):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.Label(text, point, layer=number, texttype=datatype))


def small_cell(labels=(("A", (0.25, 2.0)),)):
    cell = gdstk.Cell("probe")
    rectangle(cell, "prBoundary", (0, 0, TEMPLATE.site_width, TEMPLATE.row_height))
    rectangle(cell, "Metal1", (0.1, 1.9, 0.4, 2.1))
    rectangle(cell, "Metal1.pin", (0.1, 1.9, 0.4, 2.1))
    for text, point in labels:
        label(cell, "Metal1.text", text, point)
    return cell


def test_pin_order_follows_cdl(tmp_path):
    cdl = tmp_path / "ocx_inv_x1.cdl"
    cdl.write_text(".SUBCKT ocx_inv_x1 VSS Y A VDD\n*.PININFO A:I Y:O VDD:P VSS:G\n.ENDS\n")
    write_gds(["ocx_inv_x1"], tmp_path)
    text = lef.cell_lef("ocx_inv_x1", tmp_path / "ocx_inv_x1.gds", cdl)
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == ["VSS", "Y", "A", "VDD"]
    assert "DIRECTION OUTPUT" in text.split("PIN Y")[1].split("END Y")[0]


def test_cdl_without_direction_fails(tmp_path):
    cdl = tmp_path / "probe.cdl"
    cdl.write_text(".SUBCKT probe A Y\n*.PININFO A:I\n.ENDS\n")
    with pytest.raises(lef.LefError, match="Y"):
        lef.read_cdl_pins(cdl, "probe")


def test_cdl_without_subcircuit_fails(tmp_path):
    cdl = tmp_path / "probe.cdl"
    cdl.write_text(".SUBCKT other A\n*.PININFO A:I\n.ENDS\n")
    with pytest.raises(lef.LefError, match="no .SUBCKT probe"):
        lef.read_cdl_pins(cdl, "probe")


def test_labelled_shape_is_the_pin():
    assert lef.pin_groups(small_cell()) == {"A": [("Metal1", (0.1, 1.9, 0.4, 2.1))]}


def test_label_off_every_pin_fails():
    with pytest.raises(lef.LefError, match="label A is on no pin shape"):
        lef.pin_groups(small_cell(labels=(("A", (0.45, 2.0)),)))


def test_unlabelled_pin_fails():
    with pytest.raises(lef.LefError, match="has no label"):
        lef.pin_groups(small_cell(labels=()))


def test_two_labels_on_one_pin_fail():
    with pytest.raises(lef.LefError, match="labels A and B"):
        lef.pin_groups(small_cell(labels=(("A", (0.2, 2.0)), ("B", (0.3, 2.0)))))


def test_pins_differing_from_cdl_fail():
    with pytest.raises(lef.LefError, match="pins drawn"):
        lef.macro(small_cell(), [("A", "I"), ("Y", "O")], "CORE")


def test_width_off_the_site_fails():
    cell = small_cell()
    cell.remove(*[polygon for polygon in cell.polygons if polygon.layer == LAYERS["prBoundary"][0]])
    rectangle(cell, "prBoundary", (0, 0, TEMPLATE.site_width + 0.1, TEMPLATE.row_height))
    with pytest.raises(lef.LefError, match="whole number of sites"):
        lef.macro(cell, [("A", "I")], "CORE")
