"""LEF writer: pin order from the CDL, pins from labelled shapes, and the library file."""

import gdstk
import pytest

from ocelx import lef
from ocelx.__main__ import main, write_gds
from ocelx.cells import CELLS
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


def test_label_of_an_inner_net_is_not_a_pin():
    cell = small_cell(labels=(("A", (0.2, 2.0)), ("f1", (0.45, 2.0))))
    assert lef.pin_groups(cell, ["A"]) == {"A": [("Metal1", (0.1, 1.9, 0.4, 2.1))]}
    with pytest.raises(lef.LefError, match="label f1 is on no pin shape"):
        lef.pin_groups(cell)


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


@pytest.fixture
def cell_lefs(tmp_path):
    write_gds(list(CELLS), tmp_path / "gds")
    folder = tmp_path / "lef"
    lef.write_cells(list(CELLS), folder, gds_folder=tmp_path / "gds")
    lef.write_site(folder)
    return folder


def block(text, name, opening):
    start = text.index(f"{opening} {name}\n")
    end = text.index(f"END {name}\n", start) + len(f"END {name}\n")
    return text[start:end]


def test_library_holds_the_site_and_every_macro(cell_lefs):
    lef.write_library(list(CELLS), cell_lefs)
    text = (cell_lefs / "ocelx.lef").read_text()
    site = (cell_lefs / "ocelx_site.lef").read_text()
    assert block(text, lef.SITE, "SITE") == block(site, lef.SITE, "SITE")
    for name in CELLS:
        assert block(text, name, "MACRO") == block((cell_lefs / f"{name}.lef").read_text(), name, "MACRO")
    macros = [line.split()[1] for line in text.splitlines() if line.startswith("MACRO ")]
    assert macros == sorted(CELLS)
    assert text.count("VERSION 5.8 ;") == 1 and text.count("END LIBRARY") == 1
    assert text.endswith("END ocx_tie\n\nEND LIBRARY\n")


def test_library_without_a_cell_lef_fails(cell_lefs):
    (cell_lefs / "ocx_tie.lef").unlink()
    with pytest.raises(lef.LefError, match="ocx_tie.lef: no such LEF"):
        lef.write_library(list(CELLS), cell_lefs)
    assert not (cell_lefs / "ocelx.lef").exists()


def test_library_without_the_site_fails(cell_lefs):
    (cell_lefs / "ocelx_site.lef").unlink()
    with pytest.raises(lef.LefError, match="ocelx_site.lef: no such LEF"):
        lef.write_library(list(CELLS), cell_lefs)


def test_library_with_a_cut_cell_lef_fails(cell_lefs):
    path = cell_lefs / "ocx_inv_x1.lef"
    path.write_text(path.read_text().replace("END LIBRARY\n", ""))
    with pytest.raises(lef.LefError, match="ocx_inv_x1.lef: does not end with END LIBRARY"):
        lef.write_library(list(CELLS), cell_lefs)


def test_library_with_a_foreign_header_fails(cell_lefs):
    path = cell_lefs / "ocx_inv_x1.lef"
    path.write_text("# Written by hand\n" + path.read_text().split("\n", 1)[1])
    with pytest.raises(lef.LefError, match="ocx_inv_x1.lef: no ocelx/lef.py header"):
        lef.write_library(list(CELLS), cell_lefs)


def test_library_takes_no_cell_names():
    with pytest.raises(SystemExit):
        main(["library", "ocx_tap", "--out", "unused"])
