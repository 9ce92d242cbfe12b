"""The schematic listings of the cell notes in doc/cells, against the cells' CDL."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NOTES = sorted((ROOT / "doc" / "cells").glob("*.md"))
LISTING = re.compile(r"^```\n(.*?)^```$", re.M | re.S)


def listing(text, cell):
    """The first fenced block of a note, which must be the cell's CDL."""
    found = LISTING.search(text)
    if not found or f".SUBCKT {cell} " not in found.group(1):
        raise AssertionError(f"{cell}: the note has no CDL listing of the cell")
    return found.group(1)


@pytest.mark.parametrize("note", NOTES, ids=[note.stem for note in NOTES])
def test_listing_is_the_cells_cdl(note):
    cdl = ROOT / "cells" / f"{note.stem}.cdl"
    assert listing(note.read_text(), note.stem) == cdl.read_text()


def test_a_note_without_a_listing_fails():
    with pytest.raises(AssertionError, match="no CDL listing"):
        listing("# ocx_c2_x1\n\nNo schematic here.\n", "ocx_c2_x1")
    with pytest.raises(AssertionError, match="no CDL listing"):
        listing("```\n.SUBCKT ocx_c3_x1 A B C Q VDD VSS\n.ENDS\n```\n", "ocx_c2_x1")


def test_a_stale_listing_differs():
    cdl = (ROOT / "cells" / "ocx_c2_x1.cdl").read_text()
    stale = "```\n" + cdl.replace("w=0.40u", "w=0.55u") + "```\n"
    assert listing(stale, "ocx_c2_x1") != cdl
