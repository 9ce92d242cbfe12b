"""Leakage in the Liberty files against the DC bench, and the bench's own parts."""

from functools import cache

import pytest

from benches import leakage, leakage_report
from benches.leakage import BenchError, compare, key, liberty_groups, parse, parse_when, within
from ocelx import libertyfile
from ocelx.characterise import liberty, spice
from ocelx.characterise.arcs import CELLS as CHARACTERISED

LIBERTY = {"tt": "lib/ocelx_tt_3p30V_25C.lib", "ss": "lib/ocelx_ss_3p00V_125C.lib"}


@cache
def liberty_leakage(corner):
    """The `when` and value of each leakage_power group, by cell, in a corner's Liberty file."""
    library = libertyfile.read(spice.ROOT / LIBERTY[corner])
    return {cell.name: liberty_groups(cell) for cell in library.children("cell")}


@pytest.mark.parametrize("corner", LIBERTY)
def test_only_bench_cells_have_leakage(corner):
    cells = {cell for cell, groups in liberty_leakage(corner).items() if groups}
    assert cells <= set(leakage.STATES)


@pytest.mark.parametrize("cell", leakage.STATES)
@pytest.mark.parametrize("corner", LIBERTY)
def test_liberty_leakage_matches_bench(corner, cell):
    faults = compare(cell, liberty_leakage(corner).get(cell, []), leakage.measure(cell, corner))
    assert not faults, f"{cell} at {corner}: " + "; ".join(faults)


@pytest.mark.parametrize("cell", leakage.STATES)
@pytest.mark.parametrize("corner", LIBERTY)
def test_characteriser_leakage_matches_bench(corner, cell):
    """The characteriser's own results, before they reach a Liberty file."""
    found = liberty.load(spice.ROOT / "build" / "char" / corner, f"{cell}.leakage")
    groups = [(state["when"], state["power"]) for state in found["states"]]
    faults = compare(cell, groups, leakage.measure(cell, corner))
    assert not faults, f"{cell} at {corner}: " + "; ".join(faults)


@pytest.mark.parametrize("cell", CHARACTERISED)
def test_bench_states_are_the_characteriser_states(cell):
    description = CHARACTERISED[cell]
    legal = sorted(key(dict(levels, **description.state_levels(q)) if description.statetable else levels)
                   for levels, q in description.legal_states())
    assert sorted(key(state) for state in leakage.STATES[cell]) == legal


INVERTER = {key({"A": 0}): 0.1522, key({"A": 1}): 0.2664}


def test_matching_states_pass():
    assert compare("ocx_inv_x1", [("!A", 0.1530), ("A", 0.2650)], INVERTER) == []
    assert compare("ocx_tie", [("", 0.0)], {key({}): 0.0}) == []


@pytest.mark.parametrize("groups, fault", [
    ([("!A", 0.1522)], "missing state A"),
    ([("!A", 0.1522), ("A", 0.2664), ("A", 0.2664)], "given twice"),
    ([("!A", 0.1522), ("A", 0.2664), ("A & Y", 0.1)], "names Y"),
    ([("!A", 0.1522), ("A", 0.2800)], "A: Liberty 0.28 pW"),
])
def test_liberty_state_faults(groups, fault):
    assert any(fault in text for text in compare("ocx_inv_x1", groups, INVERTER))


CELLS = libertyfile.parse("""library (probe) {
  cell (ocx_tie) { cell_leakage_power : 0.00000; }
  cell (ocx_inv_x1) {
    cell_leakage_power : 0.2;
    leakage_power () { when : "!A"; value : 0.1522; }
    leakage_power () { when : "A"; value : 0.2664; }
  }
  cell (ocx_c2_x1) { cell_leakage_power : 0.3; }
}""")


def test_liberty_groups_are_read():
    assert liberty_groups(CELLS.child("cell", "ocx_tie")) == [("", 0.0)]
    assert liberty_groups(CELLS.child("cell", "ocx_inv_x1")) == [("!A", 0.1522), ("A", 0.2664)]


def test_cell_leakage_alone_stands_for_no_state_of_a_cell_with_inputs():
    groups = liberty_groups(CELLS.child("cell", "ocx_c2_x1"))
    assert groups == []
    assert "missing state !A & !B & !Q" in compare("ocx_c2_x1", groups, {key({"A": 0, "B": 0, "Q": 0}): 0.3284})


def test_extra_state_fails():
    legal = {key({"A": 0, "B": 0, "Q": 0}): 0.3284}
    faults = compare("ocx_c2_x1", [("!A & !B & !Q", 0.3284), ("A & B & !Q", 0.5)], legal)
    assert faults == ["state A & B & !Q is not legal"]


def test_when_names_one_state():
    assert parse_when("!A & B & Q", "ocx_c2_x1") == {"A": 0, "B": 1, "Q": 1}
    assert parse_when("RN&!Q&A&!B", "ocx_c2r_x1") == {"RN": 1, "Q": 0, "A": 1, "B": 0}
    assert parse_when("!A", "ocx_inv_x1") == {"A": 0}
    assert parse_when("A & !B & C & Q", "ocx_c3_x1") == {"A": 1, "B": 0, "C": 1, "Q": 1}
    assert parse_when("A", "ocx_buf_x2") == {"A": 1}
    assert parse_when("!A & BN & BP & Q", "ocx_c2t_x1") == {"A": 0, "BN": 1, "BP": 1, "Q": 1}
    assert parse_when("A & !B & !E & Q", "ocx_gc2_x1") == {"A": 1, "B": 0, "E": 0, "Q": 1}
    assert parse_when("", "ocx_tie") == {}
    assert parse_when("R1 & R2 & !G1 & G2", "ocx_mutex_x1") == {"R1": 1, "R2": 1, "G1": 0, "G2": 1}


@pytest.mark.parametrize("cell, text", [
    ("ocx_c2_x1", "!A & B"),
    ("ocx_c2_x1", "!A | B & Q"),
    ("ocx_c2_x1", "!!A & B & Q"),
    ("ocx_c2_x1", "A & A & B & Q"),
    ("ocx_c2_x1", "A & B & Q &"),
    ("ocx_c2_x1", "(A & B & Q)"),
    ("ocx_c3_x1", "A & B & Q"),
    ("ocx_c2t_x1", "A & BN & Q"),
    ("ocx_gc2_x1", "A & B & C & E & Q"),
    ("ocx_mutex_x1", "R1 & R2 & G1"),
    ("ocx_mutex_x1", "R1 & R2 & Q & !G2"),
    ("ocx_buf_x2", "A & Y"),
    ("ocx_inv_x1", "A & Y"),
    ("ocx_inv_x1", ""),
    ("ocx_tie", "HI"),
    ("ocx_tap", ""),
])
def test_garbled_when_fails(cell, text):
    with pytest.raises(BenchError):
        parse_when(text, cell)


def test_comparison_limits():
    assert within(1.0199, 1.0)
    assert within(0.9801, 1.0)
    assert not within(1.0201, 1.0)
    assert not within(0.9799, 1.0)
    assert within(0.0009, 0.0)
    assert not within(0.0011, 0.0)


C2 = [("ocx_c2_x1", None, {"A": 0, "B": 0, "Q": 0}, 3.3), ("ocx_c2_x1", None, {"A": 1, "B": 1, "Q": 1}, 3.3)]
LOG = """\
No. of Data Rows : 1
power_0 = 3.283000e-13
level_0_q = 3.790000e-10
power_1 = 4.202000e-13
level_1_q = 3.300000e+00
"""


def test_output_is_read():
    assert parse(LOG, C2) == pytest.approx([0.3283, 0.4202])


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("power_1 = 4.202000e-13\n", ""),
    LOG.replace("level_0_q", "level_0_x"),
    LOG.replace("4.202000e-13", "4.20.2e-13"),
    LOG.replace("4.202000e-13", "nan"),
    LOG.replace("3.790000e-10", "3.000000e-01 V"),
    "Note: Transient op started\nNote: Transient op finished successfully\n" + LOG,
])
def test_missing_or_garbled_output_fails(log):
    with pytest.raises(BenchError):
        parse(log, C2)


@pytest.mark.parametrize("settled, level", [("3.790000e-10", "3.400000e-01"), ("3.300000e+00", "2.960000e+00")])
def test_unsettled_q_fails(settled, level):
    with pytest.raises(BenchError, match="settled"):
        parse(LOG.replace(settled, level), C2)


@pytest.mark.parametrize("settled, level", [("3.790000e-10", "3.200000e-01"), ("3.300000e+00", "2.980000e+00")])
def test_q_near_a_rail_passes(settled, level):
    assert len(parse(LOG.replace(settled, level), C2)) == 2


def test_negative_power_fails():
    with pytest.raises(BenchError, match="cannot deliver"):
        parse(LOG.replace("4.202000e-13", "-4.202000e-13"), C2)


def test_deck_sets_the_stored_state():
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    case = ("ocx_c2_x1", spice.ROOT / "cells" / "ocx_c2_x1.cdl", {"A": 1, "B": 0, "Q": 1}, 3.3)
    text = leakage.deck(corner, [case])
    assert ".nodeset v(q_0)=3.3 v(x0.x)=0" in text
    assert "va_0 a_0 0 3.3" in text and "vb_0 b_0 0 0" in text
    assert "let power_0 = -(3.3 * i(vvdd_0) + 3.3 * i(va_0) + 0 * i(vb_0))" in text


def test_deck_sets_the_enable_inverter_of_the_gated_cell():
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    cases = [("ocx_gc2_x1", spice.ROOT / "cells" / "ocx_gc2_x1.cdl", {"A": 0, "B": 0, "E": level, "Q": 0}, 3.3)
             for level in (0, 1)]
    text = leakage.deck(corner, cases)
    assert ".nodeset v(q_0)=0 v(x0.x)=3.3 v(x0.ne)=3.3" in text
    assert ".nodeset v(q_1)=0 v(x1.x)=3.3 v(x1.ne)=0" in text


def test_deck_sets_both_grants_of_the_mutex():
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    case = ("ocx_mutex_x1", spice.ROOT / "cells" / "ocx_mutex_x1.cdl", {"R1": 1, "R2": 1, "G1": 0, "G2": 1}, 3.3)
    text = leakage.deck(corner, [case])
    assert ".nodeset v(g1_0)=0 v(x0.n1)=3.3 v(g2_0)=3.3 v(x0.n2)=0" in text
    assert "vr1_0 r1_0 0 3.3" in text and "vr2_0 r2_0 0 3.3" in text
    assert "let power_0 = -(3.3 * i(vvdd_0) + 3.3 * i(vr1_0) + 3.3 * i(vr2_0))" in text
    assert "print level_0_g1" in text and "print level_0_g2" in text


KIT_NAMES = ["sg13g2_stdcell_typ_1p50V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"]


LOWER_FIRST = ["sg13g2_stdcell_typ_0p95V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"]


@pytest.mark.parametrize("names", [KIT_NAMES, KIT_NAMES[::-1], LOWER_FIRST, LOWER_FIRST[::-1]])
def test_kit_supply_is_the_lowest_of_its_corner(tmp_path, names):
    for name in names:
        (tmp_path / name).write_text("")
    least = min(name for name in names if "typ" in name)
    assert leakage_report.kit_corner(spice.Corner("tt", "mos_tt", 3.3, 25.0), tmp_path)[1] == least


@pytest.mark.parametrize("corner", [spice.Corner("tt", "mos_tt", 3.3, 85.0), spice.Corner("ff", "mos_ff", 3.6, 25.0)])
def test_kit_supply_without_a_liberty_file_fails(tmp_path, corner):
    for name in KIT_NAMES + ["sg13g2_stdcell_typ.lib"]:
        (tmp_path / name).write_text("")
    with pytest.raises(BenchError, match="no Liberty file"):
        leakage_report.kit_corner(corner, tmp_path)


@pytest.mark.parametrize("ratios, text", [
    ({"tt": [0.004, 0.0034], "ss": [0.06, 0.1]}, "leaks 250 to 294 times less at tt, and 10 to 16.7 times less at ss,"),
    ({"tt": [2.0, 3.0]}, "leaks 2 to 3 times more at tt,"),
    ({"tt": [3.0, 0.5]}, "less in one state and more in another at tt"),
])
def test_reading_follows_the_ratios(ratios, text):
    assert text in leakage_report.reading(ratios)


# gmin

GMIN_CELLS = ["ocx_inv_x1", "ocx_buf_x2", "ocx_c2_x1", "ocx_c2r_x1", "ocx_c3_x1", "ocx_c2t_x1", "ocx_gc2_x1",
              "ocx_mutex_x1"]


@pytest.mark.parametrize("corner", [spice.STANDBY, "tt"], ids=["ff", "tt"])
@pytest.mark.parametrize("cell", GMIN_CELLS)
def test_leakage_does_not_move_with_gmin(cell, corner):
    default, small = leakage.measure(cell, corner, gmin=1e-12), leakage.measure(cell, corner, gmin=1e-15)
    assert default.keys() == small.keys()
    for state, power in default.items():
        assert abs(small[state] - power) < 0.02 * power, state


# The plan expects every storing cell at or under 0.5 nW in its worst state at ff 3.6 V 125 C
STANDBY_GOAL = 500.0


@pytest.mark.parametrize("cell", [
    "ocx_c2_x1", "ocx_c2r_x1", "ocx_c3_x1", "ocx_c2t_x1",
    pytest.param("ocx_gc2_x1", marks=pytest.mark.xfail(strict=True, reason="listed miss plan:miss:standby_leakage")),
    pytest.param("ocx_mutex_x1", marks=pytest.mark.xfail(strict=True, reason="listed miss plan:miss:standby_leakage")),
])
def test_storing_cells_meet_the_standby_goal(cell):
    worst = max(leakage.measure(cell, spice.STANDBY).values())
    assert 0 < worst <= STANDBY_GOAL, f"{cell}: {worst:.1f} pW in its worst state at ff 125 C"
