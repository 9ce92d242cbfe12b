"""Writes doc/reports/kit_comparison.md: area, fanout-of-four delay, energy and leakage of
ocx_inv_x1 beside the kit's sg13g2_inv_1, both cells in one ngspice deck at tt.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import leakage
from benches.drive import column, instance
from benches.leakage_report import KIT_CELL, STATES, kit_corner, kit_netlist
from ocelx.characterise import measure, spice

COMMAND = "build/venv/bin/python -m benches.kit_comparison"
REPORT = spice.ROOT / "doc" / "reports" / "kit_comparison.md"
FOLDER = spice.ROOT / "build" / "benches" / "kit_comparison"
WAVES = "waves.txt"
CELL = "ocx_inv_x1"
LABELS = {CELL: "ours", KIT_CELL: "kit"}

# Chain of four stages, the third measured
STAGES = 4
MEASURED = 3
FANOUT = 4

# Input of the first stage, and the window of one full cycle in the second period
DELAY = 1e-9
EDGE = 100e-12
PERIOD = 4e-9
HALF = PERIOD / 2
START = DELAY + PERIOD - 0.5e-9
END = START + PERIOD
STOP = END + 0.5e-9
STEP = 1e-12

# Output settled within 10 % of VDD of its rail at the window's ends and middle
TOLERANCE = 0.1

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


@dataclass(frozen=True)
class Figures:
    vdd: float
    area: float
    rise: float
    fall: float
    energy: float
    leakage: tuple


def kit_lef():
    return Path(os.environ.get("PDK_ROOT", "")) / spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def area(path, cell):
    """Area in um2 from the SIZE of a cell's MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no LEF file")
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", path.read_text(), re.M | re.S)
    size = SIZE.search(match.group(1)) if match else None
    if not size:
        raise spice.SpiceError(f"{path}: no SIZE for MACRO {cell}")
    return float(size.group(1)) * float(size.group(2))


def chain(label, netlist, vdd):
    """Four stages of one cell, each driving the next and side copies to a fanout of four.

    The measured stage has a supply of its own. The side copies' outputs are left open.
    """
    pulse = f"PULSE(0 {vdd:g} {DELAY:g} {EDGE:g} {EDGE:g} {HALF - EDGE:g} {PERIOD:g})"
    lines = [
        f"vsupply_{label} supply_{label} 0 {vdd:g}",
        f"vstage_{label} stage_{label} 0 {vdd:g}",
        f"vin_{label} {label}_0 0 {pulse}",
    ]
    for stage in range(1, STAGES + 1):
        supply = f"stage_{label}" if stage == MEASURED else f"supply_{label}"
        nets = {"A": f"{label}_{stage - 1}", "Y": f"{label}_{stage}", "VDD": supply, "VSS": "0"}
        lines.append(instance(f"{label}_{stage}", netlist, nets))
        sides = FANOUT if stage == STAGES else FANOUT - 1
        for side in range(sides):
            nets = {"A": f"{label}_{stage}", "Y": f"{label}_{stage}_{side}", "VDD": f"supply_{label}", "VSS": "0"}
            lines.append(instance(f"{label}_{stage}_{side}", netlist, nets))
    return lines


def vectors(label):
    return [f"v({label}_{MEASURED - 1})", f"v({label}_{MEASURED})", f"i(vstage_{label})"]


def deck(corner, cells, cases):
    """Both chains for the transient and every leakage case for the .op, in one deck."""
    netlists = sorted({str(netlist) for netlist, _ in cells.values()} | {str(case[1]) for case in cases})
    lines = [f"* {' beside '.join(cells)} at {corner.name}", f".lib cornerMOSlv.lib {corner.section}"]
    lines += [spice.header(corner, netlists=netlists).rstrip(), ".option itl1=1000 itl2=200"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]

    # leakage states
    for number, (cell, netlist, state, vdd) in enumerate(cases):
        circuit, power, outputs = leakage.instance(number, cell, netlist, state, vdd)
        lines += circuit
        control += [f"let power_{number} = {power}", f"print power_{number}"]
        for pin, node in outputs.items():
            control += [f"let level_{number}_{pin.lower()} = v({node})", f"print level_{number}_{pin.lower()}"]

    # chains
    for cell, (netlist, vdd) in cells.items():
        lines += chain(LABELS[cell], netlist, vdd)
    waves = " ".join(vector for cell in cells for vector in vectors(LABELS[cell]))
    control += [f"tran {STEP:g} {STOP:g} 0 {STEP:g}", f"wrdata {WAVES} {waves}", "quit", ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def switching(columns, label, vdd):
    """Rise and fall delay in s and energy per cycle in J of the measured stage.

    The input rises first in the window, so the output falls and then rises.
    """
    times = column(columns, "time")
    source, output, current = (column(columns, name) for name in vectors(label))
    for time, level in ((START, vdd), (START + HALF, 0.0), (END, vdd)):
        measure.settled(times, output, time, level, TOLERANCE * vdd)
    fall = measure.delay(times, source, output, vdd, True, False, START)
    rise = measure.delay(times, source, output, vdd, False, True, START + HALF)
    energy = -vdd * measure.integral(times, current, START, END)
    return rise, fall, energy


def measure_cells(corner_name="tt"):
    corner = spice.corners()[corner_name]
    kit_vdd, _ = kit_corner(corner)
    ours, kits = spice.extracted(CELL), kit_netlist()
    cells = {CELL: (ours, corner.vdd), KIT_CELL: (kits, kit_vdd)}
    cases = [(cell, netlist, state, vdd) for cell, (netlist, vdd) in cells.items() for state in STATES]
    log = spice.run(deck(corner, cells, cases), FOLDER, "inverters")
    powers = leakage.parse(log, cases)
    columns = spice.read_columns(FOLDER / WAVES)
    areas = {CELL: area(spice.ROOT / "lef" / f"{CELL}.lef", CELL), KIT_CELL: area(kit_lef(), KIT_CELL)}
    figures = {}
    for index, (cell, (_, vdd)) in enumerate(cells.items()):
        rise, fall, energy = switching(columns, LABELS[cell], vdd)
        figures[cell] = Figures(vdd, areas[cell], rise, fall, energy, tuple(powers[2 * index:2 * index + 2]))
    return figures


def report(figures, corner_name="tt"):
    ours, kit = figures[CELL], figures[KIT_CELL]
    corner = spice.corners()[corner_name]
    _, liberty = kit_corner(corner)
    rows = [
        ("Area (um2)", ours.area, kit.area),
        ("Fanout-of-four delay, output rising (ps)", ours.rise * 1e12, kit.rise * 1e12),
        ("Fanout-of-four delay, output falling (ps)", ours.fall * 1e12, kit.fall * 1e12),
        ("Energy per cycle (fJ)", ours.energy * 1e15, kit.energy * 1e15),
        ("Leakage, A = 0 (pW)", ours.leakage[0], kit.leakage[0]),
        ("Leakage, A = 1 (pW)", ours.leakage[1], kit.leakage[1]),
    ]
    table = [f"| {name} | {our:.4g} | {theirs:.4g} | {our / theirs:.3g} |" for name, our, theirs in rows]
    delays = sorted([ours.rise / kit.rise, ours.fall / kit.fall])
    leaks = sorted(theirs / our for our, theirs in zip(ours.leakage, kit.leakage))
    supply = (ours.vdd / kit.vdd) ** 2
    return "\n".join([
        f"<!-- Generated by {COMMAND}. Edit the bench, not this file. -->",
        "",
        "# The inverter beside the kit's",
        "",
        f"This page is generated by `{COMMAND}`.",
        "",
        f"We set {CELL}, drawn with the kit's 3.3 V thick-oxide devices, beside the kit's {KIT_CELL}, a 1.2 V "
        "cell on the kit's core devices, to show what the thick oxide costs and saves. "
        f"{KIT_CELL} is there for comparison only and is no part of the library.",
        "",
        "## Method",
        "",
        f"Both cells are extracted from their layouts by `signoff extract` and simulated in one ngspice deck at "
        f"{corner_name}, {corner.temp:g} C, each at its own supply. {CELL} runs on the kit's thick-oxide models at "
        f"{ours.vdd:.2f} V. {KIT_CELL} runs on the kit's core-device models at {kit.vdd:.2f} V, the supply that the "
        f"kit's Liberty file {liberty} names.",
        "",
        f"Each cell drives a chain of {STAGES} stages of itself. Every stage drives the next stage and enough side "
        f"copies, with open outputs, for a fanout of {FANOUT}. We measure stage {MEASURED}, so that its input edge "
        f"comes from a real stage of the same cell. A pulse with {EDGE * 1e12:g} ps edges and a {PERIOD * 1e9:g} ns "
        f"period drives the first stage, and the transient runs with a maximum step of {STEP * 1e12:g} ps for both "
        "cells. The delay runs from 50 % of the measured stage's input to 50 % of its output. The energy per cycle "
        "is the energy delivered by the measured stage's own supply source over one full input cycle in the second "
        "period, one rise and one fall, so it includes the charging of the stage's own output and of its four loads.",
        "",
        "Leakage is the total power delivered by all sources at the DC operating point of a separate copy of each "
        "cell, with the input driven to a rail, as on the leakage page of these reports.",
        "",
        "## Results",
        "",
        f"| Figure | {CELL} | {KIT_CELL} | Ratio |",
        "| --- | --- | --- | --- |",
        *table,
        "",
        f"The ratio is the figure of {CELL} over that of {KIT_CELL}, each cell as drawn. "
        f"The thick oxide and its higher supply cost {ours.area / kit.area:.3g} times the area, {delays[0]:.3g} to "
        f"{delays[1]:.3g} times the delay and {ours.energy / kit.energy:.3g} times the energy per cycle. Of the "
        f"energy ratio, the square of the supply ratio gives {supply:.3g} and the switched capacitance "
        f"{ours.energy / kit.energy / supply:.3g}. "
        f"In return {CELL} leaks {leaks[0]:.3g} to {leaks[1]:.3g} times less than {KIT_CELL} in the same state.",
        "",
    ])


def main():
    figures = measure_cells()
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(figures))
    print(f"wrote {REPORT.relative_to(spice.ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
