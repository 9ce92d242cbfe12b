"""ocx_inv_x1 beside the kit's sg13g2_inv_1: the measured figures and the bench's own reading."""

import functools
import math

import pytest

from benches import kit_comparison as bench
from benches import leakage, leakage_report
from benches.leakage import BenchError
from ocelx import libertyfile
from ocelx.characterise import measure, spice

CELL, KIT = bench.CELL, bench.KIT_CELL
LIBERTY = spice.ROOT / "lib" / "ocelx_tt_3p30V_25C.lib"
VDD = {CELL: 3.3, KIT: 1.2}


@functools.cache
def measured():
    return bench.measure_cells()


def faults(figures):
    """Ways in which the figures do not look like an hv cell at 3.3 V beside an lv cell at 1.2 V."""
    ours, kit = figures[CELL], figures[KIT]
    found = []
    if not (ours.rise > kit.rise and ours.fall > kit.fall):
        found.append("ocx_inv_x1 is not the slower cell")
    if not all(our < theirs for our, theirs in zip(ours.leakage, kit.leakage)):
        found.append("ocx_inv_x1 is not the cell that leaks less")
    return found


def output_capacitance(netlist, pin="Y"):
    """Sum of the extracted capacitors on a net, in F."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and pin in fields[1:3]:
            total += float(fields[3])
    return total


def hand_energy(vdd):
    """C V^2 of the measured stage's load, four input capacitances from Liberty and its own output.

    The output counts the extracted wiring on Y alone, without the drain junctions, which the models hold.
    """
    cell = libertyfile.read(LIBERTY).child("cell", CELL)
    load = 4 * cell.child("pin", "A").number("capacitance") * 1e-12
    return (load + output_capacitance(spice.extracted(CELL))) * vdd ** 2


# Extracted cells on ngspice

def test_figures_are_positive_and_finite():
    for cell, figures in measured().items():
        for value in (figures.area, figures.rise, figures.fall, figures.energy, *figures.leakage):
            assert math.isfinite(value) and value > 0, cell


def test_ours_is_slower_and_leaks_less():
    figures = measured()
    assert faults(figures) == []
    assert len(faults({CELL: figures[KIT], KIT: figures[CELL]})) == 2


def test_energy_per_cycle_against_hand_estimate():
    figures = measured()[CELL]
    ratio = hand_energy(figures.vdd) / figures.energy
    assert 0.7 <= ratio <= 1.5, f"C V^2 over measured energy {ratio:.3f}"


def test_leakage_agrees_with_the_leakage_report():
    _, _, ours, kits = leakage_report.measure(spice.corners()["tt"])
    figures = measured()
    for found, reported in zip(figures[CELL].leakage + figures[KIT].leakage, ours + kits):
        assert leakage.within(reported, found)


def test_areas_from_lef():
    figures = measured()
    assert figures[CELL].area == pytest.approx(1.44 * 5.04)
    assert figures[KIT].area == pytest.approx(1.44 * 3.78)


# Bench reading on canned output

def waveform(centres, first, vdd, times):
    """Samples of a waveform from a rail, ramping in 100 ps through each centre to the other rail."""
    xs, ys, level = [0.0], [first], first
    for centre in centres:
        xs += [centre - 50e-12, centre + 50e-12]
        ys += [level, vdd - level]
        level = vdd - level
    xs.append(bench.STOP)
    ys.append(level)
    return [measure.value_at(xs, ys, time) for time in times]


def canned(fall=100e-12, rise=150e-12, charge=1e-14):
    """Columns of both chains; the input rises and falls in each period, the output follows inverted."""
    times = sorted({index * 10e-12 for index in range(int(bench.STOP / 10e-12) + 1)})
    columns = {"time": times}
    for cell, vdd in VDD.items():
        label = bench.LABELS[cell]
        edges = [bench.DELAY + period * bench.PERIOD + half * bench.HALF + 0.5e-9 for period in (0, 1) for half in (0, 1)]
        columns[f"v({label}_2)"] = waveform(edges, 0.0, vdd, times)
        outputs = [edge + (fall if index % 2 == 0 else rise) for index, edge in enumerate(edges)]
        columns[f"v({label}_3)"] = waveform(outputs, vdd, vdd, times)
        rising = outputs[3]
        columns[f"i(vstage_{label})"] = [-charge / 100e-12 if abs(time - rising) < 50e-12 else 0.0 for time in times]
    return columns


def test_canned_switching_is_read():
    rise, fall, energy = bench.switching(canned(), "ours", 3.3)
    assert rise == pytest.approx(150e-12, abs=1e-15)
    assert fall == pytest.approx(100e-12, abs=1e-15)
    assert energy == pytest.approx(3.3 * 1e-14, rel=0.15)


@pytest.mark.parametrize("change", ["missing", "nan", "stuck"])
def test_broken_columns_fail(change):
    columns = canned()
    if change == "missing":
        del columns["i(vstage_ours)"]
    elif change == "nan":
        columns["v(ours_3)"][100] = math.nan
    else:
        columns["v(ours_3)"] = [3.3] * len(columns["time"])
    with pytest.raises(measure.MeasureError):
        bench.switching(columns, "ours", 3.3)


def log(levels=(3.3, 0.0, 1.2, 0.0)):
    powers = (3.938e-14, 2.162e-13, 3.748e-11, 7.851e-11)
    return "".join(f"power_{number} = {power:e}\nlevel_{number}_y = {level:e}\n"
                   for number, (power, level) in enumerate(zip(powers, levels)))


def table(columns):
    """wrdata text of columns, names first."""
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:e}" for value in row) + "\n" for row in rows)


def fake_run(tmp_path, monkeypatch, text, waves=None):
    def run(deck, folder, name):
        if waves is not None:
            (folder / bench.WAVES).write_text(waves)
        return text
    monkeypatch.setattr(bench, "FOLDER", tmp_path)
    monkeypatch.setattr(spice, "run", run)


def test_canned_run_is_read(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, log(), table(canned()))
    figures = bench.measure_cells()
    assert figures[CELL].leakage == pytest.approx((0.03938, 0.2162))
    assert figures[KIT].fall == pytest.approx(100e-12, abs=1e-15)


WAVES = table(canned())
ROWS = WAVES.splitlines(keepends=True)


@pytest.mark.parametrize("text, waves", [
    ("", WAVES),
    (log(), None),
    (log(), ""),
    (log(), "".join(ROWS[:50] + [ROWS[50].replace("e", "x", 1)] + ROWS[51:])),
    (log(), "".join(ROWS[:50] + [ROWS[50].rsplit(" ", 2)[0] + "\n"] + ROWS[51:])),
    (log().replace("power_3 = 7.851000e-11\n", ""), WAVES),
    (log().replace("7.851000e-11", "7.85.1e-11"), WAVES),
    (log((3.3, 0.0, 0.0, 0.0)), WAVES),
])
def test_missing_or_garbled_run_fails(tmp_path, monkeypatch, text, waves):
    fake_run(tmp_path, monkeypatch, text, waves)
    with pytest.raises((BenchError, spice.SpiceError)):
        bench.measure_cells()


@pytest.mark.parametrize("level, fails", [(0.89 * 3.3, True), (0.91 * 3.3, False)])
def test_output_off_its_rail_at_the_window_start(level, fails):
    columns = canned()
    times, output = columns["time"], columns["v(ours_3)"]
    index = times.index(min(times, key=lambda time: abs(time - bench.START)))
    output[index - 1:index + 2] = [level] * 3
    if fails:
        with pytest.raises(measure.MeasureError):
            bench.switching(columns, "ours", 3.3)
    else:
        bench.switching(columns, "ours", 3.3)


@pytest.mark.parametrize("text", [
    "MACRO other\n  SIZE 1 BY 2 ;\nEND other\n",
    "MACRO ocx_inv_x1\n  CLASS CORE ;\nEND ocx_inv_x1\n",
    "MACRO ocx_inv_x1\n  SIZE 1.44 BY ;\nEND ocx_inv_x1\n",
])
def test_lef_without_size_fails(tmp_path, text):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        bench.area(path, CELL)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench.area(tmp_path / "none.lef", CELL)
