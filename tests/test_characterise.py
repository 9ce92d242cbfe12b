"""Characteriser: measurements, result parsing, Liberty picks, and checks against hand figures."""

import json

import pytest

from ocelx import sizing
from ocelx.characterise import bisect, leakage, liberty, measure, spice, table
from ocelx.characterise.arcs import CELLS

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
    assert rising[0]["internal"] == pytest.approx(rising[0]["energy"] - load * 1e12)


# Maximum step

def middle_delays(tmp_path, step):
    point = {"p": (table.SLEWS[3], table.LOADS[3])}
    result = table.characterise("ocx_c2_x1", "A", "tt", tmp_path / f"step{step:g}", point, max_step=step)
    return {found["output"]: found["delay"] for found in result["points"]["p"]["edges"]}


def test_characterisation_step_within_half_a_picosecond_of_ten(tmp_path):
    coarse, fine = middle_delays(tmp_path, table.MAX_STEP), middle_delays(tmp_path, 10e-12)
    for output in ("rise", "fall"):
        assert abs(coarse[output] - fine[output]) < 0.5e-3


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
    assert leakage.condition({"A": 1, "B": 0}, 1, True) == "A & !B & Q"
    assert leakage.condition({"A": 1, "B": 0, "C": 1}, 0, True) == "A & !B & C & !Q"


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
    state = description.output(levels, 0)
    measured = []
    for edge in sequence.edges:
        before = state
        levels[edge.pin] = edge.level
        state = description.output(levels, state)
        if edge.measured:
            assert state != before, (edge, levels)
            measured.append((edge.pin, edge.level))
    assert {pin for pin, _ in measured} == {name}
    assert {level for _, level in measured} == {0, 1}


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
