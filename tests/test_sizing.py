"""Sizing sweep: the grid, the site limit, the choice, failing points, and one real point
against the characteriser and a hand figure."""

import functools
import json
import re
import subprocess

import pytest

from benches import drive, sizing
from ocelx import sizing as sizes_table
from ocelx.characterise import leakage, measure, pulse, spice
from ocelx.sizing import SIZES

FOLDER = spice.ROOT / "build" / "benches" / "sizing"
POINT = ("ocx_inv_x1", "L0.50_Wn0.30_Wp0.40")


def record(point="a", ff=100.0, tt=0.1, sites=3, rise=0.9e-9, fall=0.5e-9, cell="ocx_inv_x1", writes=None, limit=7,
           sizes=None, stage="grid"):
    if writes is None:
        writes = {"hot": sizing.PASS, "cold": sizing.PASS} if cell in sizing.write.CELLS else {}
    return {"cell": cell, "point": point, "stage": stage, "sizes": sizes or {}, "sites": sites, "limit": limit,
            "status": "measured", "reason": None, "ff": {"worst": ff, "worst_state": "A"}, "tt": {"worst": tt},
            "rise": rise, "fall": fall, "drive": None, "write": writes}


def chosen(records):
    picks = {sizing.choose(order)["point"] if sizing.choose(order) else None for order in (records, records[::-1])}
    assert len(picks) == 1, f"the order of the records decided: {picks}"
    return picks.pop()


def job(cell, point, sizes, folder, limit=99, stage="grid", load=None):
    return sizing.Job(cell, point, sizes, folder, limit, stage, load)


def c_element(stack=0.60, nmos=0.30, pmos=0.30, output=(0.60, 0.50, 0.90)):
    sizes = {"length": {"input": stack, "feedback": stack}, "width": {"nmos": nmos, "pmos": pmos}}
    return sizing.with_output(sizes, output)


def grants(g1=(0.9e-9, 0.5e-9), g2=(0.9e-9, 0.5e-9)):
    return {"G1": {"rise": g1[0], "fall": g1[1]}, "G2": {"rise": g2[0], "fall": g2[1]}}


def mutex(point="a", ff=1000.0, tt=1.0, sites=29, g1=(0.9e-9, 0.5e-9), g2=(0.9e-9, 0.5e-9), sizes=None,
          stage="core"):
    found = record(point, ff=ff, tt=tt, sites=sites, cell=sizing.MUTEX, limit=29, sizes=sizes or SIZES[sizing.MUTEX],
                   stage=stage, rise=max(g1[0], g2[0]), fall=max(g1[1], g2[1]))
    return dict(found, outputs=grants(g1, g2))


# Grid

def test_inverter_grid_is_the_release_1_grid():
    grid = sizing.inverter_grid()
    assert len(grid) == 32
    assert grid["L0.55_Wn0.30_Wp0.60"] == SIZES["ocx_inv_x1"]


def test_stack_grid_puts_the_reset_at_the_stack_and_at_0p60():
    grid = sizing.stack_grid("ocx_c2r_x1")
    assert len(grid) == (2 * len(sizing.STACK_LENGTHS) - 1) * len(sizing.STACK_WIDTHS)
    resets = {sizes["length"]["input"]: set() for sizes in grid.values()}
    for sizes in grid.values():
        resets[sizes["length"]["input"]].add(sizes["length"]["reset"])
        assert sizes["length"]["feedback"] == sizes["length"]["input"]
        assert sizes["width"]["reset_nmos"] == sizes["width"]["reset_pmos"] == sizing.RESET_WIDTH
    assert resets[0.60] == {0.60} and resets[0.80] == {0.60, 0.80}
    length, nmos, pmos = sizing.STACK_STAGE_OUTPUT
    assert f"Ls0.80_Lr0.60_Wn0.30_Wp0.30_Lo{length:.2f}_Won{nmos:.2f}_Wop{pmos:.2f}" in grid
    for sizes in grid.values():
        sizes_table.check("ocx_c2r_x1", sizes)


def test_output_grid_keeps_the_stack():
    stack = c_element(stack=0.80, nmos=0.40, pmos=0.45)
    grid = sizing.output_grid("ocx_c3_x1", stack)
    assert len(grid) == len(sizing.OUTPUT_LENGTHS) * len(sizing.OUTPUT_NMOS_WIDTHS) * len(sizing.OUTPUT_PMOS_WIDTHS)
    assert {sizing.stack_of(sizes) for sizes in grid.values()} == {sizing.stack_of(stack)}
    assert stack["length"]["output"] == 0.60, "the grid changed the stack's own sizes"
    for sizes in grid.values():
        sizes_table.check("ocx_c3_x1", sizes)


def test_gated_stack_grid_sweeps_the_enable_inverter_with_the_stack():
    grid = sizing.stack_grid("ocx_gc2_x1")
    assert len(grid) == len(sizing.STACK_LENGTHS) * len(sizing.STACK_WIDTHS) * len(sizing.ENABLE_LENGTHS)
    enables = {}
    for point, sizes in grid.items():
        enables.setdefault(sizes["length"]["input"], set()).add(sizes["length"]["enable"])
        assert sizes["width"]["enable_nmos"] == sizes["width"]["enable_pmos"] == sizing.ENABLE_WIDTH
        assert point.startswith(f"Ls{sizes['length']['input']:.2f}_Le{sizes['length']['enable']:.2f}_Wn")
        sizes_table.check("ocx_gc2_x1", sizes)
    assert set(enables) == set(sizing.STACK_LENGTHS)
    assert all(found == set(sizing.ENABLE_LENGTHS) for found in enables.values())
    assert all("Le" not in point for point in sizing.stack_grid("ocx_c2t_x1"))


def test_mutex_core_grid_holds_the_output_and_the_buffer_widths():
    grid = sizing.core_grid()
    assert len(grid) == len(sizing.MUTEX_INPUT_LENGTHS) * len(sizing.MUTEX_FILTER_LENGTHS) * \
        len(sizing.MUTEX_BUFFER_LENGTHS) * len(sizing.MUTEX_WIDTHS)
    for point, sizes in grid.items():
        assert sizing.output_of(sizes) == sizing.STACK_STAGE_OUTPUT
        assert (sizes["width"]["buffer_nmos"], sizes["width"]["buffer_pmos"]) == sizing.MUTEX_BUFFER_WIDTHS
        assert point == sizing.name(sizing.MUTEX, sizes) and point.startswith("Li")
        sizes_table.check(sizing.MUTEX, sizes)
    hand = SIZES[sizing.MUTEX]
    core = sizing.with_output(hand, sizing.STACK_STAGE_OUTPUT)
    assert grid[sizing.name(sizing.MUTEX, core)] == core
    assert {sizes["length"]["filter"] for sizes in grid.values()} == set(sizing.MUTEX_FILTER_LENGTHS)
    assert {sizes["length"]["buffer"] for sizes in grid.values()} == set(sizing.MUTEX_BUFFER_LENGTHS)


def test_mutex_output_grid_keeps_the_core():
    core = next(iter(sizing.core_grid().values()))
    grid = sizing.output_grid(sizing.MUTEX, core)
    assert len(grid) == len(sizing.OUTPUT_LENGTHS) * len(sizing.OUTPUT_NMOS_WIDTHS) * len(sizing.OUTPUT_PMOS_WIDTHS)
    assert {sizing.stack_of(sizes) for sizes in grid.values()} == {sizing.stack_of(core)}
    assert all(point.startswith(sizing.stack_name(sizing.MUTEX, core) + "_Lo") for point in grid)


def test_buffer_input_is_the_inverter():
    inverter = {"length": {"output": 0.55}, "width": {"nmos": 0.30, "pmos": 0.60}}
    for point, sizes in sizing.buffer_grid(inverter).items():
        assert sizes["length"]["input"] == 0.55
        assert (sizes["width"]["nmos"], sizes["width"]["pmos"]) == (0.30, 0.60)
        assert point == sizing.name("ocx_buf_x2", sizes)
        sizes_table.check("ocx_buf_x2", sizes)


# Reference and site limit

@pytest.mark.parametrize("cell", sizing.SWEPT)
def test_reference_is_counted_by_the_generator(cell):
    found = sizing.reference(cell)
    assert set(found["sizes"]["length"].values()) == {0.45}
    assert set(found["sizes"]["width"].values()) == {0.30}
    assert found["sites"] == sizes_table.sites(cell, found["sizes"])
    assert found["limit"] == found["sites"] + 4


def test_point_just_past_the_site_limit_is_refused():
    assert chosen([record("small", ff=200.0, sites=14, limit=18), record("wide", ff=100.0, sites=19, limit=18)]) \
        == "small"


def test_point_at_the_site_limit_is_accepted():
    assert chosen([record("small", ff=200.0, sites=14, limit=18), record("edge", ff=100.0, sites=18, limit=18)]) \
        == "edge"


@pytest.mark.parametrize("limit, sites", [(None, 3), ("7", 3), (7, None), (7, 3.0)])
def test_missing_or_garbled_site_count_is_refused(limit, sites):
    assert sizing.choose([record(sites=sites, limit=limit)]) is None


def test_mutex_past_its_site_limit_is_refused_before_extraction(monkeypatch):
    def extract(cell, folder):
        raise sizing.SweepError("extracted")

    monkeypatch.setattr(sizing, "extract", extract)
    limit = sizing.reference(sizing.MUTEX)["limit"]
    grid = sizing.core_grid()
    wide = grid["Li0.70_Lf0.45_Lb1.00_Wn0.30_Wp0.30_Lo0.60_Won0.55_Wop0.80"]
    edge = SIZES[sizing.MUTEX]
    assert sizes_table.sites(sizing.MUTEX, wide) == limit + 1 and sizes_table.sites(sizing.MUTEX, edge) == limit
    found = sizing.sweep_point(job(sizing.MUTEX, "wide", wide, FOLDER / "limit" / "mutex_wide", limit=limit))
    assert found["status"] == "wide" and found["reason"] == f"{limit + 1} sites, over the limit of {limit}"
    assert sizing.choose([found]) is None
    found = sizing.sweep_point(job(sizing.MUTEX, "edge", edge, FOLDER / "limit" / "mutex_edge", limit=limit))
    assert found["status"] == "failed" and found["reason"] == "extracted"


def test_point_over_the_limit_is_refused_before_extraction(monkeypatch):
    def extract(cell, folder):
        raise sizing.SweepError("extracted")

    monkeypatch.setattr(sizing, "extract", extract)
    cell = "ocx_c2_x1"
    count = sizing.reference(cell)["sites"]
    sizes = sizing.reference(cell)["sizes"]
    wide = sizing.sweep_point(job(cell, "wide", sizes, FOLDER / "limit" / "wide", limit=count - 1))
    assert wide["status"] == "wide" and wide["reason"] == f"{count} sites, over the limit of {count - 1}"
    assert sizing.choose([wide]) is None
    edge = sizing.sweep_point(job(cell, "edge", sizes, FOLDER / "limit" / "edge", limit=count))
    assert edge["status"] == "failed" and edge["reason"] == "extracted"


# Choice

def test_least_ff_leakage_in_either_order():
    assert chosen([record("a", ff=200.0), record("b", ff=100.0), record("c", ff=150.0)]) == "b"


def test_ties_go_to_tt_then_area():
    assert chosen([record("a", ff=100.0, tt=0.2), record("b", ff=100.0 * (1 + 1e-6), tt=0.1)]) == "b"
    assert chosen([record("a", ff=100.0 * (1 + 1e-6), tt=0.1), record("b", ff=100.0, tt=0.2)]) == "a"
    assert chosen([record("a", ff=100.0, tt=0.1, sites=4), record("b", ff=100.0, tt=0.1 * (1 + 1e-6), sites=3)]) == "b"
    assert chosen([record("a", ff=100.0, tt=0.1 * (1 + 1e-6), sites=3), record("b", ff=100.0, tt=0.1, sites=4)]) == "a"


def test_figures_just_past_the_tie_do_not_tie():
    assert chosen([record("a", ff=100.0, tt=0.1), record("b", ff=100.0 * (1 + 1.1e-3), tt=0.01)]) == "a"
    assert chosen([record("a", ff=100.0 * (1 + 1.1e-3), tt=0.01), record("b", ff=100.0, tt=0.1)]) == "b"
    assert chosen([record("a", ff=100.0, tt=0.1, sites=3), record("b", ff=100.0, tt=0.1 * (1 + 1.1e-3), sites=2)]) \
        == "a"


def test_figures_at_the_tie_tie():
    assert chosen([record("a", ff=100.0, tt=0.1), record("b", ff=100.0 * (1 + 0.9e-3), tt=0.01)]) == "b"
    assert chosen([record("a", ff=100.0 * (1 + 0.9e-3), tt=0.01), record("b", ff=100.0, tt=0.1)]) == "a"


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_transition_just_past_the_limit_is_refused(sense):
    leaky = record("leaky", ff=200.0)
    assert chosen([leaky, record("slow", ff=100.0, **{sense: 1.0001e-9})]) == "leaky"
    assert chosen([leaky, record("edge", ff=100.0, **{sense: 1.0e-9})]) == "edge"


@pytest.mark.parametrize("label", ["hot", "cold"])
def test_failed_write_is_refused(label):
    writes = {"hot": sizing.PASS, "cold": sizing.PASS, label: "1.5 V at 4e-08 s, expected 3 V within 0.3 V"}
    failing = record("failing", ff=100.0, sites=14, limit=18, cell="ocx_c3_x1", writes=writes)
    assert sizing.refusal(failing).startswith(f"write {label}")
    assert chosen([record("passing", ff=200.0, sites=14, limit=18, cell="ocx_c3_x1"), failing]) == "passing"


def test_missing_write_is_refused():
    assert sizing.choose([record(cell="ocx_c2_x1", sites=14, limit=18, writes={"hot": sizing.PASS})]) is None


@pytest.mark.parametrize("output", ["G1", "G2"])
@pytest.mark.parametrize("sense", [0, 1])
def test_mutex_grant_just_past_the_limit_is_refused(output, sense):
    slow = [0.9e-9, 0.5e-9]
    slow[sense] = 1.0001e-9
    edge = [0.9e-9, 0.5e-9]
    edge[sense] = 1.0e-9
    leaky = mutex("leaky", ff=2000.0)
    name = ("rise", "fall")[sense]
    assert sizing.refusal(mutex("slow", **{output.lower(): tuple(slow)})) == f"{name} of {output} 1 ns over 1 ns"
    assert chosen([leaky, mutex("slow", ff=1000.0, **{output.lower(): tuple(slow)})]) == "leaky"
    assert chosen([leaky, mutex("edge", ff=1000.0, **{output.lower(): tuple(edge)})]) == "edge"


def test_mutex_least_leakage_with_both_grants_driven():
    records = [mutex("a", ff=1200.0), mutex("b", ff=900.0, g2=(1.2e-9, 0.5e-9)), mutex("c", ff=1000.0),
               mutex("d", ff=800.0, sites=30)]
    assert chosen(records) == "c"


@pytest.mark.parametrize("outputs", [None, "garbled", {"G1": {"rise": 0.9e-9, "fall": 0.5e-9}},
                                     {"G1": {"rise": 0.9e-9, "fall": 0.5e-9}, "G2": {"rise": 0.9e-9}}])
def test_mutex_without_the_drive_of_both_grants_is_refused(outputs):
    found = dict(mutex(), outputs=outputs)
    assert sizing.refusal(found).startswith("no ")
    assert sizing.choose([found]) is None


def edge(arc, rising, transition):
    """A drive edge of the mutex, whose output is the grant that its arc names."""
    return drive.Edge(arc, rising, transition, 0.1e-9, arc.split(",")[0].split()[-1])


def test_mutex_drive_is_split_by_grant():
    found = [edge("R1 rise to G1, R2 = 0", True, 0.6e-9), edge("R2 fall to G2, R1 = 0", False, 0.4e-9),
             edge("R1 fall to G1, R2 = 1", False, 0.5e-9), edge("R1 fall to G2, R2 = 1", True, 0.7e-9),
             edge("R2 rise to G2, R1 = 0", True, 0.65e-9), edge("R2 fall to G1, R1 = 1", True, 0.55e-9),
             edge("R1 fall to G1, R2 = 0", False, 0.45e-9), edge("R2 fall to G2, R1 = 1", False, 0.42e-9)]
    expected = {"G1": {"rise": 0.6e-9, "fall": 0.5e-9}, "G2": {"rise": 0.7e-9, "fall": 0.42e-9}}
    assert sizing.by_output(sizing.MUTEX, found) == expected
    assert sizing.by_output(sizing.MUTEX, found[::-1]) == expected
    assert sizing.by_output("ocx_c2_x1", found) == {}
    with pytest.raises(sizing.SweepError, match="no rise and fall of G2"):
        sizing.by_output(sizing.MUTEX, [one for one in found if one.output != "G2" or one.rising])


def test_mutex_bench_needs_both_grants():
    columns = {"time": [0.0, 1e-9], "v(r1)": [0.0, 0.0], "v(r2)": [0.0, 0.0], "v(g1)": [0.0, 0.0]}
    with pytest.raises(measure.MeasureError, match="no v\\(g2\\)"):
        sizing.checked(columns, sizing.MUTEX)
    assert sizing.checked(dict(columns, **{"v(g2)": [0.0, 0.0]}), sizing.MUTEX)


def test_no_qualifying_point_gives_none():
    assert chosen([record("a", rise=1.2e-9), record("b", sites=8), dict(record("c"), status="failed")]) is None


def test_ranked_stacks_pass_everything_but_drive():
    stacks = [c_element(stack=length) for length in (0.45, 0.60, 0.80, 1.00)]
    records = [
        record("slow", ff=100.0, rise=1.2e-9, cell="ocx_c2_x1", limit=18, sizes=stacks[0]),
        record("unwritten", ff=50.0, cell="ocx_c2_x1", limit=18, sizes=stacks[1], writes={"hot": "no", "cold": "no"}),
        record("good", ff=300.0, cell="ocx_c2_x1", limit=18, sizes=stacks[2]),
        record("wide", ff=10.0, cell="ocx_c2_x1", sites=19, limit=18, sizes=stacks[3]),
        record("same", ff=90.0, cell="ocx_c2_x1", limit=18, sizes=sizing.with_output(stacks[0], (0.45, 0.30, 0.60))),
    ]
    for order in (records, records[::-1]):
        assert [kept["point"] for kept in sizing.ranked(order, sizing.stack_of, 2)] == ["same", "good"]
        assert [kept["point"] for kept in sizing.ranked(order, sizing.stack_of, 1)] == ["same"]
        assert [kept["point"] for kept in sizing.ranked(order, sizing.output_of, 3)] == ["same", "slow"]
        assert [kept["point"] for kept in sizing.ranked(order, sizing.output_of, 3, qualifying_first=True)] \
            == ["same", "good"]


def test_kept_stacks_add_the_best_short_stack():
    def stack(name, length, ff):
        return record(name, ff=ff, cell="ocx_c2_x1", limit=18, sizes=c_element(stack=length))

    records = [stack("long", 0.80, 100.0), stack("longer", 0.85, 90.0), stack("mid", 0.70, 110.0),
               stack("short", 0.60, 200.0), stack("shorter", 0.45, 300.0)]
    for order in (records, records[::-1]):
        assert [kept["point"] for kept in sizing.kept_stacks(order)] == ["longer", "long", "short"]
    records = [stack("short", 0.60, 100.0), stack("long", 0.80, 150.0), stack("shorter", 0.45, 200.0)]
    for order in (records, records[::-1]):
        assert [kept["point"] for kept in sizing.kept_stacks(order)] == ["short", "long"]


def test_departure_compares_with_the_best_short_point():
    long = record("long", ff=300.0, cell="ocx_c2_x1", limit=18, sizes=c_element(stack=0.80))
    short = record("short", ff=400.0, cell="ocx_c2_x1", limit=18, sizes=c_element(stack=0.60))
    shorter = record("shorter", ff=500.0, cell="ocx_c2_x1", limit=18, sizes=c_element(stack=0.45))
    text = sizing.departure("ocx_c2_x1", [long, short, shorter], sizing.choose([long, short, shorter]))
    assert "up to 0.80 um" in text and "short, leaks 400 pW" in text and "save 100 pW (25.0 %)" in text
    assert "does not depart" in sizing.departure("ocx_c2_x1", [short], short)


def results(points, cells=sizing.SWEPT, command="build/venv/bin/python -m benches.sizing --jobs 1"):
    references = {cell: {"sizes": {}, "sites": 3, "limit": 7} for cell in cells}
    elements = [cell for cell in sizing.C_ELEMENTS if cell in cells]
    run = {"command": command, "cells": list(cells), "cores": 1, "seconds": 1.0, "points": len(points),
           "measured": sum(point["status"] == "measured" for point in points)}
    return {"points": points, "runs": [run], "grid": sizing.settings(), "references": references,
            "inverter": "L0.55_Wn0.30_Wp0.60",
            "stacks": {cell: [] for cell in elements}, "outputs": {cell: [] for cell in elements}}


def test_report_says_when_nothing_qualifies():
    inverter = record("L0.55_Wn0.30_Wp0.60", sizes=SIZES["ocx_inv_x1"])
    points = [inverter] + [dict(record("before", cell=cell, rise=1.3e-9, sizes=SIZES[cell]), stage="before")
                           for cell in sizing.C_ELEMENTS]
    text = sizing.report(results(points))
    assert text.startswith("This file is generated by `build/venv/bin/python -m benches.sizing report`")
    assert "No point of ocx_c2_x1 qualifies" in text
    assert "No point of ocx_buf_x2 qualifies, and none was measured." in text
    assert "is not met" in text
    assert "## Not tried" in text and "L near 0.45 um" in text
    assert "`build/venv/bin/python -m benches.sizing --jobs 1` swept ocx_inv_x1, ocx_buf_x2, ocx_c2_x1, " \
        "ocx_c2r_x1, ocx_c3_x1, ocx_c2t_x1, ocx_gc2_x1 and ocx_mutex_x1. It drew 6 points and measured 6 of them" \
        in text
    assert "No point of ocx_mutex_x1 qualifies, and none was measured." in text


def test_report_gives_the_chosen_sizes_as_toml():
    inverter = record("L0.55_Wn0.30_Wp0.60", sizes=SIZES["ocx_inv_x1"])
    text = sizing.report(results([inverter]))
    assert "[ocx_inv_x1]\nlength = {output = 0.55}\nwidth = {nmos = 0.30, pmos = 0.60}\n" in text


def test_report_gives_the_mutex_choice_with_both_grants():
    inverter = record("L0.55_Wn0.30_Wp0.60", sizes=SIZES["ocx_inv_x1"])
    hand_sizes = {"length": {"input": 0.60, "filter": 0.60, "buffer": 0.80, "output": 0.60},
                  "width": {"nmos": 0.40, "pmos": 0.40, "buffer_nmos": 0.30, "buffer_pmos": 0.40,
                            "output_nmos": 0.55, "output_pmos": 1.00}}
    hand = mutex("before", ff=1157.0, g1=(0.652e-9, 0.512e-9), g2=(0.653e-9, 0.511e-9), sizes=hand_sizes,
                 stage="before")
    sizes = sizing.with_output(next(iter(sizing.core_grid().values())), (0.55, 0.40, 0.60))
    best = mutex(sizing.name(sizing.MUTEX, sizes), ff=400.0, g1=(0.91e-9, 0.62e-9), g2=(0.92e-9, 0.61e-9),
                 sizes=sizes, stage="output")
    slow = mutex("slow", ff=300.0, g2=(1.05e-9, 0.6e-9), sizes=sizes, stage="core")
    found = results([inverter, hand, best, slow], cells=["ocx_inv_x1", sizing.MUTEX])
    found["stacks"][sizing.MUTEX] = [sizing.stack_name(sizing.MUTEX, sizes)]
    found["outputs"][sizing.MUTEX] = ["Lo0.55_Won0.40_Wop0.60"]
    text = sizing.report(found)
    assert "## Mutual exclusion element" in text and "### ocx_mutex_x1, core stage" in text
    assert "| before | Li 0.60, Lf 0.60, Lb 0.80, Wn 0.40, Wp 0.40, Lo 0.60, Won 0.55, Wop 1.00 | 29 | 1160 " \
        "| A | 1.00 | 0.652 | 0.512 | 0.653 | 0.511 |" in text
    assert "| after | Li 0.45, Lf 0.45, Lb 0.45, Wn 0.30, Wp 0.30, Lo 0.55, Won 0.40, Wop 0.60 | 29 | 400 " \
        "| A | 1.00 | 0.910 | 0.620 | 0.920 | 0.610 |" in text
    assert "refused, rise of G2 1.05 ns over 1 ns |" in text
    assert "[ocx_mutex_x1]\nlength = {input = 0.45, filter = 0.45, buffer = 0.45, output = 0.55}\n" \
        "width = {nmos = 0.30, pmos = 0.30, buffer_nmos = 0.30, buffer_pmos = 0.40, output_nmos = 0.40, " \
        "output_pmos = 0.60}\n" in text
    assert "| ocx_mutex_x1 | core | Li in 0.45, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, Lf in 0.45, 0.60, 0.80, 1.00" in text


def test_report_names_the_cells_it_does_not_cover():
    inverter = record("L0.55_Wn0.30_Wp0.60", sizes=SIZES["ocx_inv_x1"])
    text = sizing.report(results([inverter], cells=[cell for cell in sizing.SWEPT
                                                    if cell not in ("ocx_c2t_x1", "ocx_gc2_x1")]))
    assert "No sweep of ocx_c2t_x1 and ocx_gc2_x1 is kept, so this report does not cover them." in text
    assert "| ocx_c2t_x1 |" not in text


def test_jobs_must_be_positive():
    with pytest.raises(SystemExit):
        sizing.main(["--jobs", "0"])


@pytest.mark.parametrize("cells", [["ocx_inv_x1", "ocx_c2_x1"], ["nokit_x1"], []])
def test_cells_must_be_swept_cells_without_the_inverter_alone(cells):
    with pytest.raises(SystemExit):
        sizing.main(["--cells", *cells])


# Runs of some cells

def kept_results(folder, inverter="L0.55_Wn0.30_Wp0.60", chosen_point="L0.55_Wn0.30_Wp0.60"):
    """Results of a full run, with the chosen inverter's netlist in place under folder."""
    load = folder / "ocx_inv_x1" / chosen_point / "extracted" / "ocx_inv_x1.spice"
    load.parent.mkdir(parents=True, exist_ok=True)
    load.write_text(".subckt ocx_inv_x1 A Y VDD VSS\n.ends\n")
    relative = str(load.relative_to(spice.ROOT))
    sizes = SIZES["ocx_inv_x1"]
    points = [record(chosen_point, ff=100.0, sizes=sizes), record("leaky", ff=200.0, sizes=sizes),
              dict(record("old", cell="ocx_c2_x1", limit=18, sizes=c_element()), load=relative),
              dict(record("old", cell="ocx_c2t_x1", limit=18, sizes=c_element()), load=relative)]
    kept = results(points, cells=[cell for cell in sizing.SWEPT if cell != "ocx_gc2_x1"])
    kept["inverter"] = inverter
    kept["stacks"].update(ocx_c2_x1=["Ls0.80"], ocx_c2t_x1=["Ls0.45"])
    return kept


def written(path, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(value if isinstance(value, str) else json.dumps(value))
    return path


@pytest.fixture
def sweep_folder(monkeypatch):
    folder = FOLDER / "kept" / "sweep"
    monkeypatch.setattr(sizing, "FOLDER", folder)
    return folder


def test_subset_replaces_only_its_cells(sweep_folder):
    kept = sizing.loaded(written(sweep_folder / "results.json", kept_results(sweep_folder)))
    cells = ["ocx_c2t_x1", "ocx_gc2_x1"]
    fresh = results([record("new", cell=cell, limit=18, sizes=sizing.reference(cell)["sizes"]) for cell in cells],
                    cells=cells,
                    command="build/venv/bin/python -m benches.sizing --jobs 6 --cells ocx_c2t_x1 ocx_gc2_x1")
    fresh["stacks"].update(ocx_c2t_x1=["Ls0.80"], ocx_gc2_x1=["Ls0.70"])
    joined = sizing.merged(kept, fresh)
    assert [(point["cell"], point["point"]) for point in joined["points"]] == [
        ("ocx_inv_x1", "L0.55_Wn0.30_Wp0.60"), ("ocx_inv_x1", "leaky"), ("ocx_c2_x1", "old"),
        ("ocx_c2t_x1", "new"), ("ocx_gc2_x1", "new")]
    assert joined["stacks"] == {"ocx_c2_x1": ["Ls0.80"], "ocx_c2r_x1": [], "ocx_c3_x1": [], "ocx_c2t_x1": ["Ls0.80"],
                                "ocx_gc2_x1": ["Ls0.70"]}
    assert set(joined["references"]) == set(sizing.SWEPT)
    assert [run["cells"] for run in joined["runs"]] == [kept["runs"][0]["cells"], cells]
    text = sizing.report(joined)
    assert "A later run replaced its records of ocx_c2t_x1." in text
    assert "--cells ocx_c2t_x1 ocx_gc2_x1` swept ocx_c2t_x1 and ocx_gc2_x1. It drew 2 points" in text


def test_subset_takes_the_inverter_from_the_kept_records(sweep_folder):
    path = written(sweep_folder / "results.json", kept_results(sweep_folder))
    kept = sizing.kept_for(["ocx_c2t_x1"], path)
    assert sizing.kept_load(kept, ["ocx_c2t_x1"])["point"] == "L0.55_Wn0.30_Wp0.60"


def test_kept_records_of_another_inverter_fail(sweep_folder):
    path = written(sweep_folder / "results.json", kept_results(sweep_folder, inverter="L0.60_Wn0.30_Wp0.60"))
    with pytest.raises(sizing.SweepError, match="the kept run loaded L0.60_Wn0.30_Wp0.60"):
        sizing.kept_for(["ocx_c2t_x1"], path)


def test_kept_records_on_another_load_fail(sweep_folder):
    kept = kept_results(sweep_folder)
    kept["points"][2]["load"] = "build/sweep/ocx_inv_x1/leaky/extracted/ocx_inv_x1.spice"
    with pytest.raises(sizing.SweepError, match="ocx_c2_x1 drove another load"):
        sizing.kept_for(["ocx_c2t_x1"], written(sweep_folder / "results.json", kept))
    assert sizing.kept_for(["ocx_c2_x1"], written(sweep_folder / "results.json", kept))


def test_missing_inverter_netlist_fails(sweep_folder):
    kept = kept_results(sweep_folder, chosen_point="L0.60_Wn0.30_Wp0.60")
    kept["points"][0]["point"] = kept["inverter"] = "L0.45_Wn0.30_Wp0.30"
    with pytest.raises(sizing.SweepError, match="netlist is missing"):
        sizing.kept_for(["ocx_c2t_x1"], written(sweep_folder / "results.json", kept))


def test_kept_records_on_another_grid_fail(sweep_folder):
    kept = kept_results(sweep_folder)
    kept["grid"]["growth"] = sizing.GROWTH + 1
    with pytest.raises(sizing.SweepError, match="another grid"):
        sizing.kept_for(["ocx_c2t_x1"], written(sweep_folder / "results.json", kept))


def fake_point(job):
    """A measured record whose leakage falls with every length, without drawing the point."""
    found = record(job.point, ff=100.0 / sum(job.sizes["length"].values()), cell=job.cell, sizes=job.sizes,
                   stage=job.stage, limit=job.limit)
    return dict(found, load=str(job.load.relative_to(spice.ROOT)) if job.load else None)


def test_subset_sweep_keeps_the_inverter_and_runs_every_stage(sweep_folder, monkeypatch):
    monkeypatch.setattr(sizing, "sweep_point", fake_point)
    path = written(sweep_folder / "results.json", kept_results(sweep_folder))
    cells = ["ocx_c2t_x1", "ocx_gc2_x1"]
    fresh = sizing.sweep(2, cells, sizing.kept_for(cells, path))
    assert {point["cell"] for point in fresh["points"]} == set(cells)
    assert {point["load"] for point in fresh["points"]} == \
        {"build/benches/sizing/kept/sweep/ocx_inv_x1/L0.55_Wn0.30_Wp0.60/extracted/ocx_inv_x1.spice"}
    assert fresh["runs"][0]["command"].endswith("--jobs 2 --cells ocx_c2t_x1 ocx_gc2_x1")
    stages = {}
    for point in fresh["points"]:
        stages.setdefault((point["cell"], point["stage"]), []).append(point)
    for cell in cells:
        assert len(stages[cell, "stack"]) == len(sizing.stack_grid(cell))
        assert len(stages[cell, "output"]) == len(sizing.OUTPUT_LENGTHS) * 9 - 1
        assert len(stages[cell, "other"]) == 2 * sizing.KEPT_OUTPUTS
        assert [point["sizes"] for point in stages[cell, "before"]] == [SIZES[cell]]
    best = max(sizing.ENABLE_LENGTHS)
    assert {point["sizes"]["length"]["enable"] for point in stages["ocx_gc2_x1", "output"]} == {best}
    assert fresh["stacks"]["ocx_gc2_x1"][0].startswith(f"Ls1.00_Le{best:.2f}_")


def test_mutex_sweep_runs_every_stage(sweep_folder, monkeypatch):
    monkeypatch.setattr(sizing, "sweep_point", fake_point)
    path = written(sweep_folder / "results.json", kept_results(sweep_folder))
    cells = [sizing.MUTEX]
    fresh = sizing.sweep(2, cells, sizing.kept_for(cells, path))
    assert fresh["runs"][0]["command"].endswith("--jobs 2 --cells ocx_mutex_x1")
    stages = {}
    for point in fresh["points"]:
        stages.setdefault(point["stage"], []).append(point)
    assert len(stages["core"]) == len(sizing.core_grid())
    assert len(stages["output"]) == len(sizing.OUTPUT_LENGTHS) * 9 - 1
    assert len(stages["other"]) == 2 * sizing.KEPT_OUTPUTS
    assert [point["sizes"] for point in stages["before"]] == [SIZES[sizing.MUTEX]]
    assert fresh["stacks"][sizing.MUTEX][0] == "Li1.00_Lf1.00_Lb1.00_Wn0.30_Wp0.30"
    joined = sizing.merged(sizing.kept_for(cells, path), fresh)
    assert {point["cell"] for point in joined["points"]} == {"ocx_inv_x1", "ocx_c2_x1", "ocx_c2t_x1", sizing.MUTEX}


def test_missing_results_fail(sweep_folder):
    with pytest.raises(sizing.SweepError, match="No such file"):
        sizing.kept_for(["ocx_c2t_x1"], sweep_folder / "none.json")


def garbling(change):
    def garbled(kept):
        change(kept)
        return kept
    return garbled


@pytest.mark.parametrize("name, garble, reason", [
    ("truncated", lambda kept: json.dumps(kept)[:-10], "line 1 column"),
    ("list", lambda kept: [kept], "not a table of results"),
    ("no_points", garbling(lambda kept: kept.pop("points")), "no points"),
    ("no_runs", garbling(lambda kept: kept.pop("runs")), "no command, cores, seconds"),
    ("runs", garbling(lambda kept: kept["runs"][0].pop("cells")), "runs is garbled"),
    ("unknown_cell", garbling(lambda kept: kept["points"][1].update(cell="nokit_x1")), "point 1 is garbled"),
    ("no_status", garbling(lambda kept: kept["points"][2].pop("status")), "point 2 is garbled"),
    ("no_reference", garbling(lambda kept: kept["references"].pop("ocx_c2_x1")), "ocx_c2_x1 has points but no"),
])
def test_garbled_results_fail(name, garble, reason, sweep_folder):
    path = written(sweep_folder / f"{name}.json", garble(kept_results(sweep_folder)))
    with pytest.raises(sizing.SweepError, match=reason):
        sizing.kept_for(["ocx_c2t_x1"], path)
    with pytest.raises(sizing.SweepError, match=reason):
        sizing.loaded(path)


def test_subset_run_on_garbled_results_fails_before_sweeping(sweep_folder, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "RESULTS", written(sweep_folder / "garbled.json", "{"))
    monkeypatch.setattr(sizing, "sweep", lambda *arguments: pytest.fail("swept on garbled results"))
    assert sizing.main(["--cells", "ocx_c2t_x1"]) == 1
    assert "garbled.json" in capsys.readouterr().err


def test_results_before_runs_of_some_cells_hold_one_run(sweep_folder):
    kept = kept_results(sweep_folder)
    run = kept.pop("runs")[0]
    kept.update(command="build/venv/bin/python -m benches.sizing", cores=6, seconds=1126.0)
    found = sizing.loaded(written(sweep_folder / "legacy.json", kept))["runs"]
    assert found == [{"command": "build/venv/bin/python -m benches.sizing --jobs 6",
                      "cells": ["ocx_inv_x1", "ocx_c2_x1", "ocx_c2t_x1"], "cores": 6, "seconds": 1126.0,
                      "points": 4, "measured": 4}]
    assert run["cells"] != found[0]["cells"]


# Failing points

def broken_point(name, monkeypatch, run):
    monkeypatch.setattr(sizing, "extract", lambda cell, folder: spice.extracted(cell))
    monkeypatch.setattr(spice, "run", run)
    cell, point = POINT
    return sizing.sweep_point(job(cell, point, sizing.inverter_grid()[point], FOLDER / "broken" / name))


REAL_RUN = spice.run


def waves_garbled(deck, folder, name="deck"):
    if name != "bench":
        return REAL_RUN(deck, folder, name)
    (folder / drive.WAVES).write_text("time v(a) v(y)\n0 0 3\n1e-9 0 3.0.1\n")
    return ""


@pytest.mark.parametrize("name, run", [
    ("empty_log", lambda deck, folder, name="deck": ""),
    ("garbled_log", lambda deck, folder, name="deck": "power_0 = 1.2.3e-13\nlevel_0_y = 3.6\n"),
    ("no_waves", lambda deck, folder, name="deck": REAL_RUN(deck, folder, name) if name != "bench" else ""),
    ("garbled_waves", waves_garbled),
])
def test_missing_or_garbled_ngspice_result_fails_the_point(name, run, monkeypatch):
    found = broken_point(name, monkeypatch, run)
    assert found["status"] == "failed" and found["reason"]
    assert "rise" not in found and "ff" not in found
    assert sizing.choose([found]) is None


def test_failed_extraction_fails_the_point(monkeypatch):
    result = subprocess.CompletedProcess([], 1, stdout="SIGNOFF ERROR: no layout\n")
    monkeypatch.setattr(sizing.subprocess, "run", lambda *arguments, **options: result)
    cell, point = POINT
    found = sizing.sweep_point(job(cell, point, sizing.inverter_grid()[point], FOLDER / "broken" / "extraction"))
    assert found["status"] == "failed"
    assert "signoff extract exited with 1: SIGNOFF ERROR: no layout" in found["reason"]


def test_point_that_cannot_be_drawn_is_refused():
    sizes = {"length": {"output": 0.40}, "width": {"nmos": 0.30, "pmos": 0.30}}
    found = sizing.sweep_point(job("ocx_inv_x1", "L0.40", sizes, FOLDER / "broken" / "drawing"))
    assert found["status"] == "refused" and "Gat.a3" in found["reason"]
    assert sizing.choose([found]) is None


# RN pulse

def stubbed_point(monkeypatch, rise):
    figures = {key: value for key, value in record(cell="ocx_c2r_x1", rise=rise).items()
               if key in ("ff", "tt", "rise", "fall", "drive", "write")}
    monkeypatch.setattr(sizing, "extract", lambda cell, folder: folder / "extracted" / f"{cell}.spice")
    monkeypatch.setattr(sizing, "measure_point", lambda cell, netlist, folder, load=None: dict(figures))
    monkeypatch.setattr(sizing, "pulse_width", lambda folder: {"pulse": 1.5, "pulse_error": None})
    sizes = sizing.reference("ocx_c2r_x1")["sizes"]
    return sizing.sweep_point(job("ocx_c2r_x1", "stub", sizes, FOLDER / "stub" / str(rise)))


def test_qualifying_reset_point_gets_its_pulse(monkeypatch):
    assert stubbed_point(monkeypatch, 0.9e-9)["pulse"] == 1.5


def test_refused_reset_point_gets_no_pulse(monkeypatch):
    assert "pulse" not in stubbed_point(monkeypatch, 1.1e-9)


def pulse_folder(name):
    folder = FOLDER / "pulse" / name
    (folder / "extracted").mkdir(parents=True, exist_ok=True)
    netlist = spice.extracted(pulse.CELL)
    (folder / "extracted" / netlist.name).write_text(netlist.read_text())
    return folder


def writing(text):
    def run(deck, folder, name="deck"):
        assert "set num_threads=1" in deck
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / "result.txt").write_text(text)
        return ""
    return run


def test_pulse_is_the_widest_state(monkeypatch):
    monkeypatch.setattr(spice, "run", writing("a1b0_load0 0 1 1.0995e-09 1.1e-09\na0b1_load0 0 1 1.0495e-09 1.05e-09\n"
                                              "a1b1_load0 0 1 1.9495e-09 1.95e-09\n"))
    found = sizing.pulse_width(pulse_folder("good"))
    assert found["pulse_error"] is None
    assert found["pulse"] == pytest.approx(1.95)
    assert found["pulse_states"] == pytest.approx({"A=1 B=0": 1.1, "A=0 B=1": 1.05, "A=1 B=1": 1.95})


@pytest.mark.parametrize("name, text, reason", [
    ("none", None, "the bisection wrote nothing"),
    ("garbled", "a1b0_load0 0 1 1.0995e-09 1.1.e-09\n", "unreadable bisection line"),
    ("missing", "a1b0_load0 0 1 1.0995e-09 1.1e-09\n", "missing"),
    ("unbracketed", "a1b0_load0 1 1 1.0995e-09 1.1e-09\na0b1_load0 0 1 1.0495e-09 1.05e-09\n"
                    "a1b1_load0 0 1 1.9495e-09 1.95e-09\n", "does not hold the boundary"),
])
def test_missing_or_garbled_pulse_result_fails(name, text, reason, monkeypatch):
    monkeypatch.setattr(spice, "run", writing(text))
    found = sizing.pulse_width(pulse_folder(name))
    assert found["pulse"] is None and reason in found["pulse_error"]


# One real point

@functools.cache
def swept():
    cell, point = POINT
    found = sizing.sweep_point(job(cell, point, sizing.inverter_grid()[point], FOLDER / point))
    assert found["status"] == "measured", found["reason"]
    return found


def test_point_leakage_matches_the_characteriser():
    cell, point = POINT
    netlist = FOLDER / point / "extracted" / f"{cell}.spice"
    found = swept()
    result = leakage.characterise(cell, "ff", FOLDER / point / "characterise", corner=spice.STANDBY, netlist=netlist)
    states = {state["when"]: state["power"] for state in result["states"]}
    assert set(states) == set(found["ff"]["states"])
    for when, power in states.items():
        assert found["ff"]["states"][when] == pytest.approx(power, rel=0.02), when


def run_columns(deck, folder, name, vectors):
    text = deck + "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *vectors,
                             ".endc", ".end", ""])
    spice.run(text, folder, name)
    return spice.read_columns(folder / f"{name}.txt")


def input_capacitance(corner, folder):
    """Charge into one load inverter's input over its rising edge, over the swing."""
    netlist = spice.extracted(drive.LOAD)
    nets = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}
    deck = "\n".join([
        "* input charge of the load inverter", spice.header(corner, netlists=[netlist]).rstrip(),
        f"Vvdd vdd 0 {corner.vdd}", f"Va a 0 PWL(0 0 1n 0 {1e-9 + drive.EDGE:.6g} {corner.vdd})",
        f"X1 {' '.join(nets[port] for port in spice.ports(netlist, drive.LOAD))} {drive.LOAD}", ""])
    columns = run_columns(deck, folder, "input", ["tran 5p 6n 0 5p", "wrdata input.txt i(va)"])
    current = next(values for name, values in columns.items() if name != "time")
    return -measure.integral(columns["time"], current, 0.5e-9, 6e-9) / corner.vdd


def output_capacitance(netlist, net="Y"):
    """Extracted wiring capacitance on the output, to every other net."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and net in fields[1:3]:
            total += float(fields[3])
    return total


def mean_pmos_current(netlist, corner, folder):
    """Mean drain current of the output PMOS at Vgs = -VDD, over Vds from 10 to 90 % of the swing."""
    device = next(line for line in netlist.read_text().splitlines() if "sg13_hv_pmos" in line)
    parameters = re.sub(r"^.*sg13_hv_pmos\s*", "", device)
    deck = "\n".join([
        "* output PMOS alone", spice.header(corner).rstrip(), f"Vs s 0 {corner.vdd}", "Vg g 0 0", "Vd d 0 0",
        f"Xp d g s s sg13_hv_pmos {parameters}", ""])
    step = 0.8 * corner.vdd / 100
    columns = run_columns(deck, folder, "pmos", [
        f"dc Vd {0.1 * corner.vdd:.6g} {0.9 * corner.vdd:.6g} {step:.6g}", "wrdata pmos.txt i(vd)"])
    current = next(values for name, values in columns.items() if name not in ("time", "v-sweep"))
    assert len(current) == 101
    return sum(abs(value) for value in current) / len(current)


def test_point_rise_matches_a_hand_figure():
    cell, point = POINT
    folder = FOLDER / point / "hand"
    netlist = FOLDER / point / "extracted" / f"{cell}.spice"
    corner = spice.corners()["ss"]
    rise = swept()["rise"]
    load = drive.FANOUT * input_capacitance(corner, folder) + drive.WIRE + output_capacitance(netlist)
    hand = load * 0.8 * corner.vdd / mean_pmos_current(netlist, corner, folder)
    ratio = rise / hand
    print(f"rise {rise * 1e9:.4g} ns, hand {hand * 1e9:.4g} ns from {load * 1e15:.4g} fF, ratio {ratio:.3g}")
    assert 0.6 <= ratio <= 1.6, f"ratio {ratio:.3g}"


# Windows of the drive bench in which each grant of the mutex moves, from its list of steps
GRANT_WINDOWS = {("G1", True): (0, 6), ("G1", False): (2, 7), ("G2", True): (2, 4), ("G2", False): (3, 6)}


def test_mutex_grant_figures_match_their_own_windows():
    cell = sizing.MUTEX
    folder = FOLDER / "mutex"
    found = sizing.sweep_point(job(cell, "hand", SIZES[cell], folder, limit=sizing.reference(cell)["limit"]))
    assert found["status"] == "measured", found["reason"]
    columns = spice.read_columns(folder / "drive" / drive.WAVES)
    vdd = spice.corners()["ss"].vdd
    for (output, rising), windows in GRANT_WINDOWS.items():
        wave = columns[f"v({output.lower()})"]
        slowest = max(measure.transition(columns["time"], wave, vdd, rising, index * drive.WINDOW)
                      for index in windows)
        assert found["outputs"][output]["rise" if rising else "fall"] == pytest.approx(slowest, rel=1e-9), output
    for sense in ("rise", "fall"):
        assert found["outputs"]["G1"][sense] == pytest.approx(found["outputs"]["G2"][sense], rel=0.1)
        assert found[sense] == max(found["outputs"][output][sense] for output in ("G1", "G2"))
