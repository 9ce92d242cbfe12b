"""Settled windows and proven brackets against long windows and wide brackets, at one point of each kind."""

import pytest

from ocelx.characterise import bisect, constraint, pulse, spice, table
from ocelx.characterise.arcs import CELLS

# The second row's windows come from the first row's, as in a whole table
POINTS = {"p2_3": (0.2, 0.008), "p3_3": (0.4, 0.008)}
SLEWS = (0.1, 0.4)


@pytest.fixture(scope="module")
def c3_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("c3")
    settled = table.characterise("ocx_c3_x1", "A", "ss", folder / "settled", POINTS)
    ceiling = table.characterise("ocx_c3_x1", "A", "ss", folder / "ceiling", {"p3_3": POINTS["p3_3"]}, settled=False)
    pick = {"pin": "A", "input": "rise", "to": "Q"}
    found = [[edge for edge in result["points"]["p3_3"]["edges"] if all(edge.get(key) == value for key, value in pick.items())]
             for result in (settled, ceiling)]
    assert all(len(edges) == 1 for edges in found)
    return found[0][0], found[1][0]


@pytest.mark.parametrize("figure", ["delay", "transition"])
def test_delay_and_slew_within_a_picosecond_and_a_percent(c3_tables, figure):
    settled, ceiling = c3_tables
    assert abs(settled[figure] - ceiling[figure]) < min(1e-3, 0.01 * ceiling[figure])


def test_internal_energy_within_two_percent(c3_tables):
    settled, ceiling = c3_tables
    assert abs(settled["internal"] - ceiling["internal"]) < 0.02 * abs(ceiling["internal"])


def hold_searches(folder, wide):
    check = next(check for check in CELLS["ocx_gc2_x1"].constraints if check.name == "hold_A")
    corner = spice.corners()["ss"]
    netlist = spice.extracted("ocx_gc2_x1")
    start = None if wide else constraint.set_up("ocx_gc2_x1", check, "rise", corner, netlist, folder / "set_up")
    spice.run(constraint.deck("ocx_gc2_x1", check, corner, netlist, SLEWS, "rise", start, wide), folder, "constraint")
    return bisect.boundaries((folder / "result.txt").read_text(), constraint.searches(SLEWS), "hold_A rise")


def test_hold_within_one_resolution_step(tmp_path):
    settled, wide = hold_searches(tmp_path / "settled", False), hold_searches(tmp_path / "wide", True)
    for name in constraint.searches(SLEWS):
        assert abs(settled[name] - wide[name]) <= 1.05 * bisect.RESOLUTION, name


def test_pulse_within_one_resolution_step(tmp_path):
    loads = (table.LOADS[0],)
    settled = pulse.characterise("ss", tmp_path / "settled", loads, pulse.ENABLE)
    wide = pulse.characterise("ss", tmp_path / "wide", loads, pulse.ENABLE, wide=True)
    for state, widths in wide["widths"].items():
        assert abs(settled["widths"][state][0] - widths[0]) <= 1.05 * bisect.RESOLUTION * 1e9, state
