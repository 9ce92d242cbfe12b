"""Settled windows of the tables, and the CPU record of each characterisation job."""

import json

import numpy
import pytest

from ocelx.characterise import cost, measure, settle, spice, table

VDD = 3.0
STEP = 10e-12
START, END = 1e-9, 4e-9
SS = spice.Corner("ss", "mos_ss", 3.0, 125.0)


def waveforms(enters_band, current_until=1.2e-9, ringing=0.0):
    """An output that falls from VDD to 2 % of it by 1.2 ns, stays there and enters its band at
    enters_band, and a supply current of 100 uA that stops at current_until, with ringing of the
    given fraction of the peak from one step to the next after that."""
    times = numpy.arange(0.0, END + STEP / 2, STEP)
    output = numpy.where(times < START, VDD, 0.0)
    falling = (times >= START) & (times < 1.2e-9)
    output[falling] = VDD - (VDD - 0.02 * VDD) * (times[falling] - START) / 0.2e-9
    output[(times >= 1.2e-9) & (times < enters_band)] = 0.02 * VDD
    supply = numpy.where((times >= START) & (times < current_until), -1e-4, 0.0)
    supply[times >= current_until] = ringing * 1e-4 * numpy.where(numpy.arange((times >= current_until).sum()) % 2, 1, -1)
    source = numpy.where((times >= START) & (times < 1.1e-9), 2e-4, 0.0)
    return settle.Waveforms({"time": times, "v(q)": output, "i(vdd)": supply, "i(va)": source})


def settled(found):
    return settle.settled_at(found, START, END, START + 0.1e-9, {"v(q)": 0.0}, {"i(vdd)": START, "i(va)": START}, VDD)


def holds(found):
    return settle.holds_at(found, START, END, START + 0.1e-9, {"v(q)": 0.0}, {"i(vdd)": START, "i(va)": START}, VDD)


def test_edge_that_settles_just_inside_the_ceiling_gets_a_window():
    found = waveforms(END - settle.HOLD - 3 * STEP)
    assert settled(found) == pytest.approx(END - 2 * STEP, abs=settle.GRID)
    assert holds(found)


def test_edge_that_settles_just_past_the_ceiling_has_none():
    found = waveforms(END - settle.HOLD + 3 * STEP)
    assert settled(found) is None
    assert not holds(found)


def test_current_that_has_not_died_away_holds_the_window_open():
    found = waveforms(1.3e-9, current_until=2.5e-9)
    assert settled(found) == pytest.approx(2.5e-9 + settle.HOLD, abs=2 * settle.GRID)


def test_ringing_of_the_source_averages_out():
    assert settled(waveforms(1.3e-9, ringing=0.1)) == pytest.approx(1.3e-9 + settle.HOLD, abs=2 * settle.GRID)


def test_output_outside_its_band_at_the_end_never_settles():
    found = waveforms(END + 1e-9)
    assert settled(found) is None


# Windows of the measured run

def test_window_after_a_survey_adds_the_margin_and_keeps_to_the_ceiling():
    sequence = table.CELLS["ocx_c2_x1"].tables["A"]
    longest = table.ceiling(sequence, 0.4, 0.008)
    offsets = [0.5e-9] * len(sequence.edges)
    offsets[0] = None
    offsets[1] = longest
    windows = table.windows_after("ocx_c2_x1", "A", SS, 0.4, 0.008, offsets)
    assert windows[0] == windows[1] == longest
    for index, edge in enumerate(sequence.edges[2:], start=2):
        before_measured = index + 1 < len(sequence.edges) and sequence.edges[index + 1].measured
        expected = 0.5e-9 + table.MARGIN + (table.REST["ss"] if before_measured else 0.0)
        assert windows[index] == pytest.approx(expected + table.OFFSET, abs=1e-12)


def test_rest_before_a_measured_edge_is_shorter_at_tt_and_unknown_elsewhere():
    assert table.rest(spice.Corner("tt", "mos_tt", 3.3, 25.0)) < table.rest(SS)
    with pytest.raises(spice.SpiceError, match="corner ff"):
        table.rest(spice.Corner("ff", "mos_ff", 3.6, 125.0))


def test_window_from_the_row_before_grows_by_the_longer_ramp_of_a_measured_edge():
    sequence = table.CELLS["ocx_inv_x1"].tables["A"]
    offsets = [3e-9] * len(sequence.edges)
    windows = table.windows_after("ocx_inv_x1", "A", SS, 0.8, 0.064, offsets, earlier=0.4)
    longer = table.RAMP * 0.4e-9
    assert all(edge.measured for edge in sequence.edges)
    assert windows[-1] == pytest.approx(3e-9 + longer + table.MARGIN + table.OFFSET, abs=1e-12)


def test_point_that_has_not_settled_by_the_ceiling_is_an_error(monkeypatch):
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    sequence = table.CELLS["ocx_inv_x1"].tables["A"]
    edges, stop = table.schedule(sequence, 0.4, 0.008)

    # The output follows each edge 0.3 ns after it, but after the second only to 2 % of VDD short
    times = numpy.arange(0.0, table.finish(stop), 10e-12)
    output = numpy.zeros(len(times))
    for index, _, _, _, state in table.steps("ocx_inv_x1", "A"):
        level = table.CELLS["ocx_inv_x1"].levels(state)["Y"] * 3.3
        short = (0.066 if level else -0.066) if index == 1 else 0.0
        output[times > edges[index][0] + 0.3e-9] = level - short
    columns = {"time": list(times), "v(a)": [0.0] * len(times), "v(y)": list(output), "i(vdd)": [0.0] * len(times),
               "i(va)": [0.0] * len(times)}
    monkeypatch.setattr(table, "run_points", lambda *arguments, **options: {"p3_3": columns})
    with pytest.raises(measure.MeasureError, match=r"ocx_inv_x1 table A at tt, point p3_3 .* edge 1 on A has not settled"):
        table.measure_row("ocx_inv_x1", "A", corner, {"p3_3": (0.4, 0.008)}, "unused", table.MAX_STEP, {})


# CPU records

def recorded(folder, entries):
    for corner, job, seconds in entries:
        (folder / corner).mkdir(exist_ok=True)
        (folder / corner / f"{job}.json").write_text("{}\n")
        cost.record(folder / corner / f"{job}.json", job, corner, seconds)


@pytest.mark.parametrize("order", [(12.5, 40.0), (40.0, 12.5)])
def test_cost_report_puts_the_largest_job_first(tmp_path, order):
    recorded(tmp_path, [("ss", "ocx_c3_x1.A", order[0]), ("ss", "ocx_gc2_x1.setup_A", order[1]),
                        ("tt", "ocx_c3_x1.A", 3.0)])
    rows = cost.read(tmp_path)
    lines = cost.report(rows).splitlines()
    assert lines[1].split() == ["ss", "ocx_gc2_x1.setup_A" if order[1] > order[0] else "ocx_c3_x1.A", "40.0"]
    assert lines[3].split()[-1] == "3.0"
    assert "ss      sum" in cost.report(rows) and lines[-2].split() == ["tt", "sum", "3.0"]
    assert lines[-1].split() == ["all", "sum", "55.5"]


def test_result_without_a_cost_record_fails(tmp_path):
    recorded(tmp_path, [("ss", "ocx_c3_x1.A", 12.5)])
    (tmp_path / "ss" / "ocx_c3_x1.B.json").write_text("{}\n")
    with pytest.raises(cost.CostError, match="no cost record"):
        cost.read(tmp_path)


@pytest.mark.parametrize("text", ["", "{\"job\": \"ocx_c3_x1.A\", \"corner\": \"ss\"}\n",
                                  "{\"job\": \"ocx_c3_x1.A\", \"corner\": \"ss\", \"cpu\": \"soon\"}\n",
                                  "{\"job\": \"ocx_c3_x1.B\", \"corner\": \"ss\", \"cpu\": 1}\n",
                                  "{\"job\": \"ocx_c3_x1.A\", \"corner\": \"ss\", \"cpu\": -1}\n"])
def test_garbled_cost_record_fails(tmp_path, text):
    recorded(tmp_path, [("ss", "ocx_c3_x1.A", 12.5)])
    (tmp_path / "ss" / "ocx_c3_x1.A.cost").write_text(text)
    with pytest.raises(cost.CostError):
        cost.read(tmp_path)


def test_no_results_fail(tmp_path):
    with pytest.raises(cost.CostError, match="no characterisation results"):
        cost.read(tmp_path)


def test_record_holds_the_cpu_of_the_children(tmp_path):
    import subprocess
    before = cost.spent()
    subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
    assert cost.spent() > before
    path = cost.record(tmp_path / "ocx_inv_x1.A.json", "ocx_inv_x1.A", "tt", 1.234)
    assert json.loads(path.read_text()) == {"job": "ocx_inv_x1.A", "corner": "tt", "cpu": 1.23}


# Tables measured in parts of their rows

def part(rows, corner="ss"):
    points = table.rows_of(rows)
    return {"cell": "ocx_hsctl_x1", "table": "walk", "corner": corner, "again": [name for name in points][:1],
            "finer": [name for name in points][-1:],
            "points": {name: {"slew": slew, "load": load, "edges": []} for name, (slew, load) in points.items()}}


def test_rows_of_a_part_name():
    points = table.rows_of("rows4-6")
    assert len(points) == 21 and {slew for slew, _ in points.values()} == {0.8, 1.6, 3.2}
    for text in ("rows6-4", "rowsx", "rows0-7", "rows-3", "cols0-3"):
        with pytest.raises(ValueError):
            table.rows_of(text)


def test_parts_join_into_the_whole_table():
    joined = table.join([part("rows4-6"), part("rows0-3")])
    assert len(joined["points"]) == 49 and joined["again"] == ["p0_0", "p4_0"]
    assert joined["finer"] == ["p3_6", "p6_6"]


@pytest.mark.parametrize("parts", [[], [part("rows0-3")], [part("rows0-3"), part("rows3-6")],
                                   [part("rows0-3"), part("rows4-6", corner="tt")]])
def test_parts_that_miss_overlap_or_disagree_fail(parts):
    with pytest.raises(ValueError):
        table.join(parts)
