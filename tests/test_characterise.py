"""Characteriser: measurements, result parsing, Liberty picks, and checks against hand figures."""

import dataclasses
import json
import tomllib

import pytest

from ocelx import libertyfile, sizing
from ocelx.characterise import arcs, bisect, constraint, leakage, liberty, measure, settle, spice, table
from ocelx.characterise.arcs import CELLS, Arc

VDD = 3.3


def ramp(low, high, points=11, start=1.0, stop=2.0):
    times = [start + (stop - start) * index / (points - 1) for index in range(points)]
    values = [low + (high - low) * index / (points - 1) for index in range(points)]
    return [0.0] + times + [3.0], [low] + values + [high]


# Crossings at the thresholds

def test_transition_found_just_past_ninety_percent():
    times, values = ramp(0.0, 0.9 * VDD + 1e-6)
    assert measure.transition(times, values, VDD, rising=True) == pytest.approx(0.8889, rel=1e-3)


def test_transition_fails_just_short_of_ninety_percent():
    times, values = ramp(0.0, 0.9 * VDD - 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.transition(times, values, VDD, rising=True)


def test_falling_transition_needs_ten_percent():
    times, values = ramp(VDD, 0.1 * VDD + 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.transition(times, values, VDD, rising=False)
    times, values = ramp(VDD, 0.1 * VDD - 1e-6)
    assert measure.transition(times, values, VDD, rising=False) > 0


def test_delay_needs_the_output_through_half():
    times, source = ramp(0.0, VDD)
    _, short = ramp(VDD, 0.5 * VDD + 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.delay(times, source, short, VDD, True, False)
    _, full = ramp(VDD, 0.5 * VDD - 1e-6)
    assert measure.delay(times, source, full, VDD, True, False) == pytest.approx(0.5, rel=1e-3)


def test_settled_refuses_a_value_just_outside_and_nan():
    times = [0.0, 1.0]
    measure.settled(times, [0.0, 0.049 * VDD], 1.0, 0.0, 0.05 * VDD)
    with pytest.raises(measure.MeasureError):
        measure.settled(times, [0.0, 0.051 * VDD], 1.0, 0.0, 0.05 * VDD)
    with pytest.raises(measure.MeasureError):
        measure.settled(times, [0.0, float("nan")], 1.0, 0.0, 0.05 * VDD)


# Worst-of picks

def test_worst_picks_the_greatest_in_both_orders():
    assert measure.worst([0.41, 0.52]) == 0.52
    assert measure.worst([0.52, 0.41]) == 0.52
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def edge(pin, output, delay):
    return {"pin": pin, "output": output, "delay": delay}


@pytest.mark.parametrize("order", [(0.30, 0.35), (0.35, 0.30)])
def test_liberty_grid_takes_the_slowest_side_state(order):
    points = {f"p{i}_{j}": {"edges": [edge("RN", "fall", order[0]), edge("RN", "fall", order[1]),
                                       edge("RN", "rise", 0.9)]}
              for i in range(len(table.SLEWS)) for j in range(len(table.LOADS))}
    rows = liberty.grid({"cell": "ocx_c2r_x1", "points": points}, "RN", "fall", "delay")
    assert {value for row in rows for value in row} == {0.35}


def test_liberty_grid_fails_on_a_missing_edge():
    points = {f"p{i}_{j}": {"edges": []} for i in range(len(table.SLEWS)) for j in range(len(table.LOADS))}
    with pytest.raises(spice.SpiceError):
        liberty.grid({"cell": "ocx_c2_x1", "points": points}, "A", "rise", "delay")


# Missing, empty and garbled simulator output

def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_columns(tmp_path / "p0_0.txt")


def test_empty_output_fails(tmp_path):
    (tmp_path / "p0_0.txt").write_text("")
    with pytest.raises(spice.SpiceError):
        spice.read_columns(tmp_path / "p0_0.txt")


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "p0_0.txt"
    path.write_text(" time v(a) v(y)\n 0 0 3.3\n 1e-9 0.5 nan?\n")
    with pytest.raises(spice.SpiceError):
        spice.read_columns(path)
    path.write_text(" time v(a) v(y)\n 0 0 3.3\n 1e-9 0.5\n")
    with pytest.raises(spice.SpiceError):
        spice.read_columns(path)


def test_bisection_output_is_checked():
    names = [f"p{i}_{j}" for i in range(3) for j in range(3)]
    good = "".join(f"{name} 0 1 1.0e-10 1.005e-10\n" for name in names)
    assert bisect.boundaries(good, names, "case")["p1_1"] == pytest.approx(1.005e-10)
    with pytest.raises(spice.SpiceError):
        bisect.boundaries(good.replace("p2_2 0 1", "p2_2 1 1"), names, "case")
    with pytest.raises(spice.SpiceError):
        bisect.boundaries(good.replace("p2_2 0 1", "p2_2 0 0"), names, "case")
    with pytest.raises(spice.SpiceError):
        bisect.boundaries(good.replace("p2_2 0 1 1.0e-10 1.005e-10\n", ""), names, "case")
    with pytest.raises(spice.SpiceError):
        bisect.boundaries(good + "p0_0 0 1 garbled\n", names, "case")
    with pytest.raises(spice.SpiceError):
        bisect.boundaries(good.replace("1.005e-10", "nonsense"), names, "case")


def test_leakage_output_is_checked():
    assert leakage.readings("state0 1.5e-13 3.3\nstate1 2.6e-13 0\n", 2, "case")[1] == (2.6e-13, 0.0)
    with pytest.raises(spice.SpiceError):
        leakage.readings("state0 1.5e-13 3.3\n", 2, "case")
    with pytest.raises(spice.SpiceError):
        leakage.readings("state0 1.5e-13 3.3\nstate1 nonsense\n", 2, "case")


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\nV1 a 0 1\nR1 a 0 {undefined_parameter}\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "broken")


def test_liberty_refuses_a_missing_table(tmp_path):
    with pytest.raises(spice.SpiceError):
        liberty.load(tmp_path, "ocx_c2_x1.A")


# Hand figures

# Oxide thickness of the kit's hv model cards (toxo), and the relative permittivity they use
TOX_NMOS = 7.4256e-9
TOX_PMOS = 6.945e-9
EPSILON_OXIDE = 3.9 * 8.854e-12


@pytest.fixture(scope="module")
def inverter_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    return table.characterise("ocx_inv_x1", "A", "tt", folder, {"p": (0.4, 0.064)})["points"]["p"]["edges"]


def wiring_on(netlist, net):
    """Extracted capacitance on a net, with a coupling to the switching output counted twice."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw") and net in fields[1:3]:
            other = fields[2] if fields[1] == net else fields[1]
            total += float(fields[3]) * (2 if other == "Y" else 1)
    return total


def test_inverter_pin_capacitance_against_gate_oxide(inverter_point):
    sizes = sizing.SIZES["ocx_inv_x1"]
    length = sizes["length"]["output"] * 1e-6
    widths = {kind: sizes["width"][kind] * 1e-6 for kind in ("nmos", "pmos")}
    gates = EPSILON_OXIDE * length * (widths["nmos"] / TOX_NMOS + widths["pmos"] / TOX_PMOS)
    hand = gates + wiring_on(spice.extracted("ocx_inv_x1"), "A")
    for found in inverter_point:
        assert 0.8 < found["capacitance"] * 1e-12 / hand < 1.25


def test_rising_output_energy_against_load_cv2(inverter_point):
    corner = spice.corners()["tt"]
    load = 64e-15 * corner.vdd ** 2
    rising = [found for found in inverter_point if found["output"] == "rise"]
    assert len(rising) == 1
    assert 1.0 < rising[0]["energy"] * 1e-12 / load < 1.15

    # The window ends once Y is within RAIL of VDD, so the rise it made is short of VDD by that at most
    short = rising[0]["internal"] - (rising[0]["energy"] - load * 1e12)
    assert -1e-3 * load * 1e12 <= short <= settle.RAIL * load * 1e12


# Maximum step

def middle_delays(tmp_path, step):
    point = {"p": (table.SLEWS[3], table.LOADS[3])}
    result = table.characterise("ocx_c2_x1", "A", "tt", tmp_path / f"step{step}", point, max_step=step)
    return {found["output"]: found["delay"] for found in result["points"]["p"]["edges"]}


def test_characterisation_step_within_half_a_picosecond_of_ten(tmp_path):
    coarse, fine = middle_delays(tmp_path, None), middle_delays(tmp_path, 10e-12)
    for output in ("rise", "fall"):
        assert abs(coarse[output] - fine[output]) < 0.5e-3


def edges_of(*transitions):
    return [{"pin": "A", "to": "Y", "output": "fall", "transition": transition} for transition in transitions] + [
        {"pin": "A", "to": "Y", "output": None}]


@pytest.mark.parametrize("transition, step", [
    (0.2, 20e-12), (0.5, 20e-12), (0.04, 4e-12), (0.0399, 3e-12), (0.0459, 4e-12), (0.01, 1e-12),
])
def test_step_puts_ten_whole_picosecond_steps_on_an_edge(transition, step):
    assert table.step_for(edges_of(transition)) == pytest.approx(step, abs=1e-18)


@pytest.mark.parametrize("transitions", [(0.0459, 0.0701), (0.0701, 0.0459)])
def test_step_follows_the_fastest_edge_in_both_orders(transitions):
    assert table.step_for(edges_of(*transitions)) == pytest.approx(4e-12, abs=1e-18)


def test_step_refuses_an_edge_under_ten_picoseconds():
    with pytest.raises(measure.MeasureError, match="under 10 ps"):
        table.step_for(edges_of(0.0099))


def test_step_fails_without_a_transition():
    with pytest.raises(KeyError):
        table.step_for([{"pin": "A", "to": "Y", "output": "rise"}])


def refined(monkeypatch, transitions):
    """Runs of refine on one point whose fastest edge takes the next of transitions at each run."""
    runs, left = [], list(transitions[1:])
    monkeypatch.setattr(table, "measure_row", lambda cell, name, corner, points, folder, steps, windows: (
        runs.append(dict(steps)) or ({"p": {}}, windows, [])))
    monkeypatch.setattr(table, "measure_point", lambda *arguments: edges_of(left.pop(0)))
    steps, found = {"p": 20e-12}, {"p": edges_of(transitions[0])}
    result = table.refine("ocx_inv_x1", "A", spice.corners()["tt"], {"p": (0.05, 0.001)}, "unused", steps, {}, {},
                          found)
    return result, steps, runs


def test_refine_runs_a_fast_point_again_at_its_step(monkeypatch):
    (late, finer), steps, runs = refined(monkeypatch, (0.0497, 0.0458))
    assert (late, finer) == ([], ["p"])
    assert steps == {"p": pytest.approx(4e-12, abs=1e-18)} and len(runs) == 1


def test_refine_leaves_a_point_with_ten_steps_on_its_edges(monkeypatch):
    (late, finer), steps, runs = refined(monkeypatch, (0.2,))
    assert (late, finer, runs) == ([], [], []) and steps == {"p": 20e-12}


def test_refine_gives_up_after_its_attempts(monkeypatch):
    with pytest.raises(measure.MeasureError, match="after 3 attempts"):
        refined(monkeypatch, (0.19, 0.18, 0.17, 0.16))


@pytest.mark.xfail(strict=True, reason="listed miss plan:miss:time_step_50ps")
def test_fifty_picosecond_step_within_half_a_picosecond_of_ten(tmp_path):
    coarse, fine = middle_delays(tmp_path, 50e-12), middle_delays(tmp_path, 10e-12)
    for output in ("rise", "fall"):
        assert abs(coarse[output] - fine[output]) < 0.5e-3


# Legal states

def test_legal_states_of_the_c_elements():
    assert len(CELLS["ocx_c2_x1"].legal_states()) == 6
    assert len(CELLS["ocx_c2r_x1"].legal_states()) == 10
    assert len(CELLS["ocx_c3_x1"].legal_states()) == 14
    assert len(CELLS["ocx_c2t_x1"].legal_states()) == 12
    assert len(CELLS["ocx_gc2_x1"].legal_states()) == 14
    assert leakage.condition({"A": 1, "B": 0}, {"Q": 1}) == "A & !B & Q"
    assert leakage.condition({"A": 1, "B": 0, "C": 1}, {"Q": 0}) == "A & !B & C & !Q"
    assert leakage.condition({"A": 1}, {}) == "A"


def test_legal_states_of_the_mutex_exclude_a_tie():
    cell = CELLS["ocx_mutex_x1"]
    assert [(levels["R1"], levels["R2"], state) for levels, state in cell.legal_states()] == [
        (0, 0, (0, 0)), (0, 1, (0, 1)), (1, 0, (1, 0)), (1, 1, (0, 1)), (1, 1, (1, 0))]
    assert cell.next_state({"R1": 1, "R2": 1}, (0, 0)) is None
    assert cell.next_state({"R1": 0, "R2": 1}, (1, 0)) == (0, 1)
    assert leakage.condition({"R1": 1, "R2": 1}, cell.state_levels((0, 1))) == "R1 & R2 & !G1 & G2"


def test_three_input_c_element_sets_only_when_all_agree():
    cell = CELLS["ocx_c3_x1"]
    for levels, q in cell.legal_states():
        agreed = len(set(levels.values())) == 1
        for state in (0, 1):
            assert cell.next_state(levels, state) == (levels["A"] if agreed else state)
        assert agreed or {q for other, q in cell.legal_states() if other == levels} == {0, 1}


def test_buffer_follows_its_input():
    cell = CELLS["ocx_buf_x2"]
    assert [cell.output({"A": level}, 0) for level in (0, 1)] == [0, 1]
    assert cell.sense == "positive_unate"
    assert cell.legal_states() == [({"A": 0}, 0), ({"A": 1}, 1)]


def test_unknown_function_fails():
    cell = CELLS["ocx_buf_x2"]
    garbled = type(cell)(cell.name, cell.inputs, cell.outputs, function={"Y": "A & B"})
    with pytest.raises(ValueError, match="cannot evaluate"):
        garbled.output({"A": 1}, 0)


@pytest.mark.parametrize("cell, name", [(cell, name) for cell in CELLS for name in CELLS[cell].tables])
def test_every_measured_edge_moves_the_output(cell, name):
    """Walk each table's sequence through the logic, as measure_point does after each window."""
    description = CELLS[cell]
    sequence = description.tables[name]
    levels = dict(sequence.start)
    state = description.output(levels, description.states()[0])
    outputs, inputs = {}, {}
    for edge in sequence.edges:
        before = state
        levels[edge.pin] = edge.level
        state = description.output(levels, state)
        assert state is not None, (edge, levels)
        if edge.measured:
            assert edge.pin == name or name not in description.inputs
            assert (state == before) == edge.quiet, (edge, levels)
            inputs.setdefault(edge.pin, set()).add(edge.level)
            old, new = description.levels(before), description.levels(state)
            outputs.setdefault(edge.pin, set()).update(
                (pin, "rise" if new[pin] else "fall") for pin in new if new[pin] != old[pin])
    for pin, found in outputs.items():
        assert inputs[pin] == {0, 1}, pin
        assert found == {(arc.to or description.outputs[0], output)
                         for arc in description.arcs.get(pin, (Arc(),)) for output in arc.outputs}, pin


def test_c3_arcs_have_the_other_inputs_at_the_new_level():
    for pin in ("A", "B", "C"):
        sequence = CELLS["ocx_c3_x1"].tables[pin]
        levels = dict(sequence.start)
        for edge in sequence.edges:
            if edge.measured:
                assert all(level == edge.level for other, level in levels.items() if other != pin)
            levels[edge.pin] = edge.level


def test_results_round_trip(tmp_path):
    result = {"cell": "ocx_inv_x1", "states": [{"when": "A", "power": 0.27}]}
    (tmp_path / "ocx_inv_x1.leakage.json").write_text(json.dumps(result))
    assert liberty.load(tmp_path, "ocx_inv_x1.leakage") == result


def test_gated_arcs_have_the_other_input_at_the_new_level_and_e_high():
    for pin in ("A", "B"):
        sequence = CELLS["ocx_gc2_x1"].tables[pin]
        levels = dict(sequence.start)
        for edge in sequence.edges:
            if edge.measured:
                other = "B" if pin == "A" else "A"
                assert levels[other] == edge.level and levels["E"] == 1
            levels[edge.pin] = edge.level


def canned_table(cell, name, slew, load, vdd, flip=None):
    """Ideal waveforms of a table's sequence, Q following the logic with a 0.5 ns ramp, and
    moving against it after edge number flip."""
    description = CELLS[cell]
    edges, stop = table.schedule(description.tables[name], slew, load)
    times = [0.0]
    for start, ramp, _ in edges:
        times += [start, start + ramp, start + ramp + 0.5e-9]
    times.append(table.finish(stop))
    columns = {"time": times, "i(vdd)": [0.0] * len(times)}
    levels = dict(description.tables[name].start)
    state = description.output(levels, description.states()[0])
    waves = {pin: [(0.0, level)] for pin, level in levels.items()}
    waves.update({pin: [(0.0, level)] for pin, level in description.levels(state).items()})
    for index, (start, ramp, edge) in enumerate(edges):
        waves[edge.pin] += [(start, levels[edge.pin]), (start + ramp, edge.level)]
        levels[edge.pin] = edge.level
        after = description.output(levels, state)
        if index == flip:
            after = 1 - after
        for pin, level in description.levels(after).items():
            waves[pin] += [(start + ramp, description.levels(state)[pin]), (start + ramp + 0.5e-9, level)]
        state = after
    for pin, points in waves.items():
        xs, ys = [x for x, _ in points] + [times[-1]], [y * vdd for _, y in points] + [points[-1][1] * vdd]
        columns[f"v({pin.lower()})"] = [measure.value_at(xs, ys, time) for time in times]
    for pin in description.inputs:
        columns[f"i(v{pin.lower()})"] = [-1e-6 if time in [start for start, _, _ in edges] else 0.0 for time in times]
    return columns


def test_quiet_edge_gives_its_capacitance_and_no_arc():
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    found = table.measure_point("ocx_c2t_x1", "BP", corner, 0.4, 0.008, canned_table("ocx_c2t_x1", "BP", 0.4, 0.008, 3.3))
    assert [(edge["input"], edge["output"]) for edge in found] == [("fall", "fall"), ("rise", None), ("fall", "fall")]
    assert found[1]["side"] == {"A": 0, "BN": 1, "Q": 0} and "delay" not in found[1]
    assert liberty.capacitance([{"points": {"p3_3": {"edges": found}}}], "BP", "rise") == found[1]["capacitance"]


def test_quiet_edge_that_moves_the_output_fails(monkeypatch):
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    sequence = CELLS["ocx_c2t_x1"].tables["BP"]
    edges = list(sequence.edges)
    edges[1] = dataclasses.replace(edges[1], quiet=True)
    monkeypatch.setitem(CELLS["ocx_c2t_x1"].tables, "BP", dataclasses.replace(sequence, edges=tuple(edges)))
    with pytest.raises(measure.MeasureError, match="quiet edge 1 on BP moves the output"):
        table.measure_point("ocx_c2t_x1", "BP", corner, 0.4, 0.008, canned_table("ocx_c2t_x1", "BP", 0.4, 0.008, 3.3))


def test_internal_energy_takes_off_the_rise_that_the_output_made():
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    columns = canned_table("ocx_inv_x1", "A", 0.4, 0.008, 3.3)

    # Y rises to 97 % of VDD only, and the supply gives a steady 10 uA
    columns["v(y)"] = [min(value, 0.97 * 3.3) for value in columns["v(y)"]]
    columns["i(vdd)"] = [-10e-6] * len(columns["time"])
    edges, stop = table.schedule(CELLS["ocx_inv_x1"].tables["A"], 0.4, 0.008)
    found = table.measure_point("ocx_inv_x1", "A", corner, 0.4, 0.008, columns)
    for index, edge in enumerate(found):
        end = edges[index + 1][0] if index + 1 < len(edges) else stop
        energy = 10e-6 * 3.3 * (end - edges[index][0]) * 1e12
        rise = 0.97 * 3.3 if edge["output"] == "rise" else 0.0
        assert edge["energy"] == pytest.approx(energy, rel=1e-6)
        assert edge["internal"] == pytest.approx(energy - 0.008 * 3.3 * rise, rel=1e-6)


def test_passing_grant_gives_an_edge_of_each_output_and_shares_its_energy():
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    columns = canned_table("ocx_mutex_x1", "R1", 0.4, 0.008, 3.3)

    # The supply gives 0.2 pJ for every measured edge, and 0.5 pJ more where the grant passes
    edges, _ = table.schedule(CELLS["ocx_mutex_x1"].tables["R1"], 0.4, 0.008)
    passing = edges[6][0]
    columns["i(vdd)"] = [-(0.2e-12 + (0.5e-12 if passing <= time < edges[7][0] else 0)) / 3.3 / 1e-9
                         if any(start <= time < start + 1e-9 for start, _, _ in edges) else 0.0
                         for time in columns["time"]]
    found = table.measure_point("ocx_mutex_x1", "R1", corner, 0.4, 0.008, columns)
    assert [(edge["to"], edge["input"], edge["output"], edge["side"]["R2"]) for edge in found] == [
        ("G1", "rise", "rise", 0), ("G1", "fall", "fall", 0), ("G1", "fall", "fall", 1), ("G2", "fall", "rise", 1)]
    alone, first, second = found[1], found[2], found[3]
    assert first["internal"] == alone["internal"]
    assert first["internal"] + second["internal"] == pytest.approx(first["energy"] - 0.008 * 3.3 ** 2)
    assert second["delay"] == pytest.approx(first["delay"])


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_shared_energy_takes_the_greatest_figure_alone(order):
    alone = [{"pin": "R1", "input": "fall", "to": "G1", "output": "fall", "internal": value} for value in order]
    entries = [{"pin": "R1", "input": "fall", "to": "G1", "output": "fall", "internal": 1.0},
               {"pin": "R1", "input": "fall", "to": "G2", "output": "rise", "internal": 1.0}]
    table.share(entries, alone, "case")
    assert [entry["internal"] for entry in entries] == pytest.approx([0.3, 0.7])


def test_shared_energy_goes_to_the_first_output_left():
    entries = [{"pin": "Rin", "input": "rise", "to": "Ain", "output": "rise", "internal": 1.0},
               {"pin": "Rin", "input": "rise", "to": "Rout", "output": "rise", "internal": 1.0},
               {"pin": "Rin", "input": "rise", "to": "En", "output": "fall", "internal": 1.0}]
    alone = [{"pin": "Rin", "input": "rise", "to": "Rout", "output": "rise", "internal": 0.25}]
    table.share(entries, alone, "case")
    assert [entry["internal"] for entry in entries] == pytest.approx([0.75, 0.25, 0.0])


def test_shared_energy_with_every_output_alone_fails():
    entries = [{"pin": "R1", "input": "fall", "to": "G1", "output": "fall", "internal": 1.0},
               {"pin": "R1", "input": "fall", "to": "G2", "output": "rise", "internal": 1.0}]
    both = [dict(entry) for entry in entries]
    with pytest.raises(measure.MeasureError, match="every output of one R1 edge"):
        table.share(entries, both, "case")


def test_liberty_grid_keeps_to_its_output_pin():
    points = {f"p{i}_{j}": {"edges": [{"pin": "R1", "output": "rise", "to": "G1", "delay": 0.8},
                                       {"pin": "R1", "output": "rise", "to": "G2", "delay": 1.2}]}
              for i in range(len(table.SLEWS)) for j in range(len(table.LOADS))}
    result = {"cell": "ocx_mutex_x1", "points": points}
    assert {value for row in liberty.grid(result, "R1", "rise", "delay", "G1") for value in row} == {0.8}
    assert {value for row in liberty.grid(result, "R1", "rise", "delay", "G2") for value in row} == {1.2}
    with pytest.raises(spice.SpiceError, match="no fall edge of G2"):
        liberty.grid(result, "R1", "fall", "delay", "G2")


def test_mutex_arcs_end_on_their_own_grant():
    cell = CELLS["ocx_mutex_x1"]
    assert [(arc.outputs, arc.when, arc.sense) for arc in liberty.arcs_to(cell, "R1", "G2")] == [
        (("rise",), "R2", "negative_unate")]
    assert [arc.outputs for arc in liberty.arcs_to(cell, "R1", "G1")] == [("rise", "fall")]
    assert liberty.arcs_to(CELLS["ocx_c2_x1"], "A", "Q") == [Arc()]


def test_output_against_the_logic_fails_at_the_end_of_its_window():
    corner = spice.Corner("tt", "mos_tt", 3.3, 25.0)
    with pytest.raises(measure.MeasureError, match="expected 0 V"):
        table.measure_point("ocx_c2t_x1", "BP", corner, 0.4, 0.008,
                            canned_table("ocx_c2t_x1", "BP", 0.4, 0.008, 3.3, flip=2))


def walk(description, start, steps):
    levels, state, seen = dict(start), description.output(start, 0), []
    for pin, level in steps:
        levels[pin] = level
        state = description.output(levels, state)
        seen.append(state)
    return seen


def test_split_c_element_sets_on_a_and_bn_and_resets_on_a_and_bp():
    cell = CELLS["ocx_c2t_x1"]
    for levels, q in cell.legal_states():
        for state in (0, 1):
            found = cell.next_state(levels, state)
            if levels["A"] and levels["BN"]:
                assert found == 1
            elif not levels["A"] and not levels["BP"]:
                assert found == 0
            else:
                assert found == state
    assert walk(cell, {"A": 0, "BN": 1, "BP": 1}, [("BN", 0), ("A", 1), ("BN", 1), ("A", 0), ("BP", 0)]) == [0, 0, 1, 1, 0]


def test_gated_c_element_holds_while_e_is_low():
    cell = CELLS["ocx_gc2_x1"]
    for levels, q in cell.legal_states():
        for state in (0, 1):
            agreed = levels["E"] and levels["A"] == levels["B"]
            assert cell.next_state(levels, state) == (levels["A"] if agreed else state)

    # With A and B tied it is a latch, transparent while E is high
    steps = [("E", 0), ("A", 1), ("B", 1), ("E", 1), ("A", 0), ("B", 0), ("E", 0), ("A", 1), ("B", 1)]
    assert walk(cell, {"A": 0, "B": 0, "E": 1}, steps) == [0, 0, 0, 1, 1, 0, 0, 0, 0]


def test_conditional_arcs_name_the_levels_they_need():
    assert CELLS["ocx_c2t_x1"].arcs["BN"][0].when == "A"
    assert CELLS["ocx_c2t_x1"].arcs["BP"][0].when == "!A"
    rise, fall = CELLS["ocx_gc2_x1"].arcs["E"]
    assert (rise.outputs, rise.when, rise.sense) == (("rise",), "A & B", "")
    assert (fall.outputs, fall.when, fall.sense) == (("fall",), "!A & !B", "negative_unate")
    assert liberty.sdf_condition(fall.when) == "A == 1'b0 && B == 1'b0"


def test_constraint_jobs_are_named_by_their_data_pin():
    assert [check.name for check in CELLS["ocx_c2r_x1"].constraints] == [
        "recovery_A", "removal_A", "recovery_B", "removal_B"]
    assert [check.name for check in CELLS["ocx_gc2_x1"].constraints] == [
        "setup_A", "hold_A", "setup_B", "hold_B"]
    assert all(check.related == "E" and check.edges == ("rise", "fall") for check in CELLS["ocx_gc2_x1"].constraints)


def latch_waves(folder, kind, edge):
    netlist = folder / "ocx_gc2_x1.spice"
    netlist.write_text(".subckt ocx_gc2_x1 A B E Q VDD VSS\n.ends\n")
    check = next(check for check in CELLS["ocx_gc2_x1"].constraints if check.kind == kind and check.pin == "A")
    deck = constraint.deck("ocx_gc2_x1", check, spice.Corner("tt", "mos_tt", 3.3, 25.0), netlist, edge=edge)
    return {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}, deck


def test_setup_deck_moves_the_data_ahead_of_the_falling_enable(tmp_path):
    waves, deck = latch_waves(tmp_path, "setup", "rise")
    assert waves["VA"] == "VA a 0 PWL(0 0 {fall - lead - rpin/2} 0 {fall - lead + rpin/2} {vdd})"
    assert waves["VB"] == "VB b 0 PWL(0 0 1e-10 0 2.25e-10 {vdd})"
    assert waves["VE"] == "VE e 0 PWL(0 {vdd} {fall - rrelated/2} {vdd} {fall + rrelated/2} 0)"
    assert "let works = qend gt 0.9 * swing" in deck and "let lead = 1 * ($&low)" in deck
    assert deck.count(">> result.txt") == 9 and deck.count("let low = -4e-09\nlet high = 4e-09") == 1
    assert "let low = answer00 - 6.25e-11" in deck
    assert "let low = (answer01 + answer10 - answer00) - 7.8125e-12" in deck


def test_hold_deck_keeps_the_old_level(tmp_path):
    waves, deck = latch_waves(tmp_path, "hold", "fall")
    assert waves["VA"] == "VA a 0 PWL(0 {vdd} {fall - lead - rpin/2} {vdd} {fall - lead + rpin/2} 0)"
    assert waves["VB"] == "VB b 0 PWL(0 {vdd} 1e-10 {vdd} 2.25e-10 0)"
    assert "meas tran qedge min v(q)" in deck and "let works = qedge gt 0.9 * swing" in deck
    assert "let lead = -1 * ($&low)" in deck
    assert "cload=1e-15 " in deck and "cload=8e-15 " in latch_waves(tmp_path, "setup", "fall")[1]


def test_recovery_has_no_falling_table():
    check = CELLS["ocx_c2r_x1"].constraints[0]
    with pytest.raises(ValueError):
        constraint.deck("ocx_c2r_x1", check, spice.corners()["tt"], spice.ROOT / "cells" / "ocx_c2r_x1.cdl", edge="fall")


@pytest.mark.parametrize("value", [1.2e-9, -1.2e-9])
@pytest.mark.parametrize("level", [0.0, 1.5])
def test_searched_edges_start_once_the_set_up_edges_have_settled(tmp_path, value, level):
    # Q stands at the level given, so a trial at 1.5 V is not yet decided and runs to the ceiling
    start, load = 3.5e-9, 0.008
    trial = constraint.trial_lines(1, start, load, ["echo $&edge $&stop $&lead > timing.txt"], "q")
    lines = ["* timing", ".param lead=0 fall=10n", f"VQ q 0 {level}", "R1 q 0 1k", ".control", "let swing = 3.3",
             *constraint.TIMING, *trial(f"{value:.10g}", 0.4, 1.6), ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, "timing")
    edge, stop, lead = (float(field) for field in (tmp_path / "timing.txt").read_text().split())
    half_pin, half_related = table.RAMP * 0.4e-9 / 2, table.RAMP * 1.6e-9 / 2
    assert lead == pytest.approx(value)
    assert min(edge - lead - half_pin, edge - half_related) == pytest.approx(start, abs=2e-14)
    later = max(edge + half_related, edge - lead + half_pin)
    after = table.window(1.6, load) if level else table.response(load)
    assert stop == pytest.approx(later + after + table.TAIL, abs=1e-13)


def constraint_result(values):
    size = len(constraint.SLEWS)
    return {"values": {edge: {f"p{i}_{j}": value + i + j / 10 for i in range(size) for j in range(size)}
                       for edge, value in values.items()}}


def test_liberty_writes_a_table_for_each_edge_of_the_data(tmp_path):
    for check in CELLS["ocx_gc2_x1"].constraints:
        result = constraint_result({"rise": 0.5, "fall": 0.25} if check.pin == "A" else {"rise": 0.5})
        (tmp_path / f"ocx_gc2_x1.{check.name}.json").write_text(json.dumps(result))
    text = liberty.constraint_groups("ocx_gc2_x1", "A", tmp_path)
    assert text.count("related_pin : \"E\"") == 2
    assert "timing_type : setup_falling;" in text and "timing_type : hold_falling;" in text
    assert text.count("rise_constraint (constraint_3x3)") == 2 and text.count("fall_constraint (constraint_3x3)") == 2
    assert '"0.50000, 0.60000, 0.70000", \\\n' in text and '"2.25000, 2.35000, 2.45000"' in text
    with pytest.raises(spice.SpiceError, match="no fall table"):
        liberty.constraint_groups("ocx_gc2_x1", "B", tmp_path)
    assert liberty.constraint_groups("ocx_gc2_x1", "E", tmp_path) == ""


def test_liberty_writes_the_pulse_at_its_level(tmp_path):
    (tmp_path / "ocx_gc2_x1.pulse_E.json").write_text(json.dumps({"min_pulse_width_high": 1.2345}))
    text = liberty.pulse_group("ocx_gc2_x1", "E", tmp_path)
    assert "timing_type : min_pulse_width;" in text and 'rise_constraint (scalar) {\n          values ("1.23450");' in text
    (tmp_path / "ocx_c2r_x1.pulse_RN.json").write_text(json.dumps({"min_pulse_width_high": 1.2345}))
    with pytest.raises(spice.SpiceError, match="no low pulse width"):
        liberty.pulse_group("ocx_c2r_x1", "RN", tmp_path)
    assert liberty.pulse_group("ocx_gc2_x1", "A", tmp_path) == ""


# Products of pins in when

@pytest.mark.parametrize("text, levels", [("A & B", {"A": 1, "B": 1}), ("!A&B", {"A": 0, "B": 1}), ("RN", {"RN": 1})])
def test_product_of_pins_is_read(text, levels):
    assert libertyfile.product(text) == levels
    assert liberty.sdf_condition(text) == " && ".join(f"{pin} == 1'b{level}" for pin, level in levels.items())


@pytest.mark.parametrize("text", ["", "A | B", "A & A", "A & !", "!(A & B)"])
def test_garbled_product_of_pins_fails(text):
    with pytest.raises(libertyfile.LibertyError):
        libertyfile.product(text)
    with pytest.raises(spice.SpiceError):
        liberty.sdf_condition(text)


# The latch controller's statetable

def test_controller_table_gives_settled_states():
    cell = CELLS["ocx_hsctl_x1"]
    empty, held = (0, 0, 1), (0, 1, 0)
    assert cell.output({"Rin": 1, "Aout": 0, "RN": 1}, empty) == (1, 1, 0)
    assert cell.output({"Rin": 1, "Aout": 1, "RN": 1}, empty) == (1, 0, 0)
    assert cell.output({"Rin": 1, "Aout": 1, "RN": 1}, held) == (1, 0, 0)
    assert cell.output({"Rin": 0, "Aout": 1, "RN": 1}, held) == empty
    assert cell.output({"Rin": 1, "Aout": 0, "RN": 1}, held) == held
    assert cell.output({"Rin": 1, "Aout": 0, "RN": 0}, (1, 1, 0)) == empty
    for levels, state in cell.legal_states():
        assert cell.output(levels, state) == state
        assert state[2] == 1 - (state[0] | state[1])


@pytest.mark.parametrize("rin, aout, before, after", [
    (0, 1, (1, 1), (0, 0)),
    (1, 0, (1, 0), (1, 1)),
    (1, 1, (0, 1), (1, 0)),
    (0, 0, (1, 0), (0, 1)),
])
def test_controller_settles_through_both_c_elements(rin, aout, before, after):
    assert arcs.hsctl_settle(rin, aout, *before) == after


def test_controller_walk_is_the_logic_checks_vectors():
    config = tomllib.loads((spice.ROOT / "signoff" / "ocelx.toml").read_text())
    [entry] = [cell for cell in config.get("cell", []) if cell["name"] == "ocx_hsctl_x1"]
    walk = CELLS["ocx_hsctl_x1"].tables["walk"]
    assert entry["vectors"] == [f"{edge.pin}={edge.level}" for edge in walk.edges]
    assert all(level == 0 for level in walk.start.values())


def test_controller_walk_keeps_the_four_phase_protocol():
    for _, edge, levels, before, _ in table.steps("ocx_hsctl_x1", "walk"):
        ain, rout, _ = before
        if edge.pin == "Rin" and levels["RN"]:
            assert ain != edge.level, f"Rin moves to {edge.level} with Ain at {ain}"
        if edge.pin == "Aout" and levels["RN"]:
            assert rout == edge.level, f"Aout moves to {edge.level} with Rout at {rout}"
        assert edge.pin == "RN" or levels["RN"], f"{edge.pin} moves in reset"


def test_controller_walk_clears_every_state_that_holds_a_token():
    cell = CELLS["ocx_hsctl_x1"]
    holding = {(levels["Rin"], levels["Aout"], state) for levels, state in cell.legal_states()
               if levels["RN"] and (state[0] or state[1])}
    cleared = {(levels["Rin"], levels["Aout"], before)
               for _, edge, levels, before, _ in table.steps("ocx_hsctl_x1", "walk")
               if edge.pin == "RN" and edge.level == 0 and edge.measured}
    assert len(holding) == 6
    assert cleared == holding
