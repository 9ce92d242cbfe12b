"""Sizing sweep of the release 1 cells for the least standby leakage.

Every point of a cell's grid is drawn, extracted and measured in a folder of its own under
build/sweep: leakage of each legal state at ff 125 C and at tt, the output transition at ss
into the drive bench's load, the write bench at ss hot and cold, and the width in sites.
choose() takes the point of least worst-state leakage at ff among those that meet the
drive limit, write, and grow the cell by at most two sites.
"""

import itertools
import json
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time

import gdstk

from benches import drive, leakage, write
from ocelx import sizing
from ocelx.cells import CELLS
from ocelx.characterise import measure, spice
from ocelx.primitives import LAYERS, TEMPLATE, DrawingError

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "sweep"
RESULTS = FOLDER / "results.json"
REPORT = ROOT / "doc" / "reports" / "sizing.md"
COMMAND = "build/venv/bin/python -m benches.sizing"

SWEPT = ("ocx_inv_x1", "ocx_c2_x1", "ocx_c2r_x1")
LENGTHS = (0.45, 0.50, 0.55, 0.60)
NMOS_WIDTHS = (0.30, 0.40)
PMOS_WIDTHS = {"ocx_inv_x1": (0.30, 0.40, 0.50, 0.60), "ocx_c2_x1": (0.30, 0.45, 0.60), "ocx_c2r_x1": (0.30, 0.45, 0.60)}
RESET_WIDTHS = {"reset_nmos": 0.30, "reset_pmos": 0.30}

# Sites of the cells before the study, and how many more the choice allows
CURRENT = {"ocx_inv_x1": 3, "ocx_c2_x1": 12, "ocx_c2r_x1": 14}
GROWTH = 2

# Relative difference under which two figures tie
TIE = 1e-9

PASS = "pass"


class SweepError(RuntimeError):
    pass


# Grid

def grid(cell):
    """Sizes of every point of a cell's grid, by point name."""
    points = {}
    if cell == "ocx_inv_x1":
        for output, nmos, pmos in itertools.product(LENGTHS, NMOS_WIDTHS, PMOS_WIDTHS[cell]):
            points[f"L{output:.2f}_Wn{nmos:.2f}_Wp{pmos:.2f}"] = {
                "length": {"output": output}, "width": {"nmos": nmos, "pmos": pmos}}
        return points
    for stack, output, nmos, pmos in itertools.product(LENGTHS, LENGTHS, NMOS_WIDTHS, PMOS_WIDTHS[cell]):
        entry = {"length": {"input": stack, "feedback": stack, "output": output}, "width": {"nmos": nmos, "pmos": pmos}}
        if cell == "ocx_c2r_x1":
            entry["length"]["reset"] = stack
            entry["width"].update(RESET_WIDTHS)
        points[f"Ls{stack:.2f}_Lo{output:.2f}_Wn{nmos:.2f}_Wp{pmos:.2f}"] = entry
    return points


def before(cell):
    """Name of the grid point that holds the sizes before the study, every length 0.45 um and width 0.30 um."""
    for name, entry in grid(cell).items():
        if set(entry["length"].values()) == {LENGTHS[0]} and set(entry["width"].values()) == {NMOS_WIDTHS[0]}:
            return name
    raise SweepError(f"{cell}: the sizes before the study are not a point of the grid")


# Drawing and extraction

def sites(drawn):
    boundary = [polygon for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == LAYERS["prBoundary"]]
    if len(boundary) != 1:
        raise SweepError(f"{drawn.name}: {len(boundary)} cell boundaries")
    (left, _), (right, _) = boundary[0].bounding_box()
    count = (right - left) / TEMPLATE.site_width
    if abs(count - round(count)) > 1e-6:
        raise SweepError(f"{drawn.name}: width {right - left:.4f} um is no whole number of sites")
    return round(count)


def draw(cell, sizes, folder):
    """Layout and schematic of one point in its folder, and its width in sites."""
    drawn = CELLS[cell](sizes=sizes)
    library = gdstk.Library("ocelx", unit=1e-6, precision=1e-9)
    library.add(drawn)
    library.write_gds(folder / f"{cell}.gds", timestamp=None)
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    (folder / f"{cell}.cdl").write_text(sizing.schematic(cell, text, sizes))
    return sites(drawn)


def extract(cell, folder):
    relative = folder.relative_to(ROOT)
    (folder / "point.toml").write_text("\n".join([
        'include = "signoff/ocelx.limits.toml"', "", "[library]", f'cells = ["{cell}"]',
        f'layout = "{relative}/{{cell}}.gds"', f'schematic = "{relative}/{{cell}}.cdl"', 'tap = "ocx_tap"', ""]))
    command = ["signoff", "extract", f"{relative}/point.toml", cell,
               "--to", f"{relative}/extracted", "--out", f"{relative}/log", "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "extract.log").write_text(result.stdout)
    if result.returncode != 0:
        last = (result.stdout.strip().splitlines() or ["no output"])[-1]
        raise SweepError(f"signoff extract exited with {result.returncode}: {last}")
    netlist = folder / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise SweepError(f"{netlist}: signoff extract wrote no netlist")
    return netlist


# Measurements

def leakages(cell, netlist, corner, folder):
    """Worst and mean leakage in pW over the legal states, and the figure of each state."""
    states = leakage.STATES[cell]
    powers = leakage.simulate(corner, [(cell, netlist, state, corner.vdd) for state in states], "leakage", folder=folder)
    figures = {leakage.when(state): power for state, power in zip(states, powers, strict=True)}
    worst = max(figures, key=figures.get)
    return {"worst": figures[worst], "worst_state": worst, "mean": sum(powers) / len(powers), "states": figures}


def renamed(netlist, folder):
    """A copy of the point's netlist with the subcircuit named CELL_point.

    The drive bench loads a C-element with an ocx_inv_x1 of another point, so the point's
    own subcircuit needs a name of its own in the same deck.
    """
    cell = netlist.stem
    text = re.sub(rf"^(\.subckt|\.ends)\s+{cell}\b", rf"\1 {cell}_point", netlist.read_text(), flags=re.I | re.M)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}_point.spice"
    path.write_text(text)
    return path


def checked(columns, cell):
    """The bench's columns, after raising on a missing or unreadable vector."""
    bench = drive.CELLS[cell]
    for name in ["time"] + [f"v({pin.lower()})" for pin in [*bench.start, bench.output]]:
        drive.column(columns, name)
    return columns


def loads(cell, netlist, load, folder):
    """The point's netlist for the bench, and the inverter that loads it.

    An inverter point loads itself, because x1 counts four inputs of the inverter as drawn.
    """
    point = renamed(netlist, folder)
    return point, (point if cell == "ocx_inv_x1" else load)


def transitions(cell, netlist, folder, load=None):
    """Slowest rising and falling output transition at ss in s, or why the output did not switch."""
    corner = spice.corners()["ss"]
    point, load = loads(cell, netlist, load, folder)
    columns = checked(drive.simulate(cell, corner, folder, netlist=point, load=load), cell)
    try:
        found = drive.edges(columns, cell, corner.vdd)
    except measure.MeasureError as error:
        return {"rise": None, "fall": None, "drive": str(error)}
    return {"rise": drive.worst(found, True).transition, "fall": drive.worst(found, False).transition, "drive": None}


def writes(cell, netlist, folder, load=None):
    """PASS or the reason of the failure, for each temperature of the write bench.

    We judge the edges here rather than in write.writes, so that a missing vector fails the
    point while an output that does not reach its rail fails only the write.
    """
    corner = spice.corners()["ss"]
    results = {}
    for label, temp in write.TEMPERATURES.items():
        columns = checked(drive.simulate(cell, corner, folder / f"write_{label}", temp, netlist, load), cell)
        try:
            drive.edges(columns, cell, corner.vdd)
            results[label] = PASS
        except measure.MeasureError as error:
            results[label] = str(error)
    return results


def measure_point(cell, netlist, folder, load=None):
    figures = {
        "ff": leakages(cell, netlist, spice.STANDBY, folder / "leakage_ff"),
        "tt": leakages(cell, netlist, spice.corners()["tt"], folder / "leakage_tt"),
    }
    figures.update(transitions(cell, netlist, folder / "drive", load))
    figures["write"] = writes(cell, netlist, folder, load) if cell in write.CELLS else {}
    return figures


def sweep_point(job):
    """Record of one point: refused when it cannot be drawn, failed when a tool or a result fails.

    A job is (cell, point, sizes, folder) and, for a C-element, the netlist of its load inverter.
    """
    cell, name, sizes, folder, load = (*job, None)[:5]
    record = {"cell": cell, "point": name, "sizes": sizes, "sites": None, "status": "measured", "reason": None,
              "load": str(load.relative_to(ROOT)) if load else None}
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        record["sites"] = draw(cell, sizes, folder)
    except DrawingError as error:
        return dict(record, status="refused", reason=f"not drawn: {error}")
    try:
        record.update(measure_point(cell, extract(cell, folder), folder, load))
    except (SweepError, spice.SpiceError, leakage.BenchError) as error:
        return dict(record, status="failed", reason=str(error))
    return record


def sweep(cells=SWEPT):
    """The inverter first, since its choice is the load that the C-elements drive."""
    cores = len(os.sched_getaffinity(0))
    start = time.monotonic()
    with multiprocessing.Pool(cores) as pool:
        records = pool.map(sweep_point, [("ocx_inv_x1", name, sizes, FOLDER / "ocx_inv_x1" / name)
                                         for name, sizes in grid("ocx_inv_x1").items()], chunksize=1)
        inverter = choose(records)
        if inverter is None:
            raise SweepError("no inverter point qualifies, so the C-elements have no load to drive")
        load = FOLDER / "ocx_inv_x1" / inverter["point"] / "extracted" / "ocx_inv_x1.spice"

        # Longest benches first, so the pool ends evenly
        jobs = [(cell, name, sizes, FOLDER / cell / name, load)
                for cell in reversed(cells) if cell != "ocx_inv_x1" for name, sizes in grid(cell).items()]
        records += pool.map(sweep_point, jobs, chunksize=1)
    seconds = time.monotonic() - start
    records.sort(key=lambda record: (cells.index(record["cell"]), record["point"]))
    return {"command": COMMAND, "cores": cores, "seconds": seconds, "points": records}


# Choice

def number(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def refusal(record):
    """Why the choice refuses a point, or None when the point qualifies."""
    if record["status"] != "measured":
        return f"{record['status']}: {record['reason']}"
    reasons = []
    if record.get("drive"):
        reasons.append(f"drive: {record['drive']}")
    else:
        for sense in ("rise", "fall"):
            value = record.get(sense)
            if not number(value):
                reasons.append(f"no {sense} transition")
            elif value > drive.LIMIT:
                reasons.append(f"{sense} {value * 1e9:.4g} ns over {drive.LIMIT * 1e9:g} ns")
    if record["cell"] in write.CELLS:
        for label in write.TEMPERATURES:
            result = record.get("write", {}).get(label, "not run")
            if result != PASS:
                reasons.append(f"write {label}: {result}")
    largest = CURRENT[record["cell"]] + GROWTH
    if not isinstance(record.get("sites"), int) or record["sites"] > largest:
        reasons.append(f"{record.get('sites')} sites, over {largest}")
    for corner in ("ff", "tt"):
        if not number(record.get(corner, {}).get("worst")):
            reasons.append(f"no {corner} leakage")
    return "; ".join(reasons) or None


def choose(records):
    """The qualifying point of least worst-state leakage at ff, then at tt, then of fewest sites, or None."""
    candidates = [record for record in records if refusal(record) is None]
    for figure in (lambda record: record["ff"]["worst"], lambda record: record["tt"]["worst"],
                   lambda record: record["sites"]):
        if not candidates:
            return None
        least = min(figure(record) for record in candidates)
        candidates = [record for record in candidates if figure(record) - least <= TIE * abs(least)]

    # Points that tie on every figure go by name, so the order of the records never decides
    return min(candidates, key=lambda record: record["point"])


# Report

def rounded(value, scale=1.0):
    """Three significant figures, or a dash for a missing figure."""
    if not number(value):
        return "-"
    value = float(f"{value * scale:.3g}")
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:#.3g}"


def lengths_of(cell):
    return ["output"] if cell == "ocx_inv_x1" else ["input", "output"]


LENGTH_HEADINGS = {"input": "L input and feedback (um)", "output": "L output (um)"}
WRITTEN = {PASS: "pass", None: "-"}


def verdict(record, choice):
    if record is choice:
        return "chosen"
    reason = refusal(record)
    return f"refused, {reason}" if reason else "qualifies"


def row(record, choice):
    cell = record["cell"]
    sizes = record["sizes"]
    cells = [record["point"], *(f"{sizes['length'][role]:.2f}" for role in lengths_of(cell)),
             f"{sizes['width']['nmos']:.2f}", f"{sizes['width']['pmos']:.2f}", str(record.get("sites") or "-")]
    for corner in ("ff", "tt"):
        figures = record.get(corner, {})
        cells += [rounded(figures.get("worst")), figures.get("worst_state", "-"), rounded(figures.get("mean"))]
    cells += [rounded(record.get("rise"), 1e9), rounded(record.get("fall"), 1e9)]
    if cell in write.CELLS:
        results = record.get("write", {})
        cells += [WRITTEN.get(results.get(label), "fail") for label in write.TEMPERATURES]
    cells.append(verdict(record, choice))
    return "| " + " | ".join(cells) + " |"


def table(cell, records, choice):
    headings = ["Point", *(LENGTH_HEADINGS[role] for role in lengths_of(cell)), "W nmos (um)", "W pmos (um)", "Sites",
                "ff worst (pW)", "ff worst state", "ff mean (pW)", "tt worst (pW)", "tt worst state", "tt mean (pW)",
                "Rise (ns)", "Fall (ns)"]
    if cell in write.CELLS:
        headings += ["Write 125 C", "Write -40 C"]
    headings.append("Verdict")
    lines = ["| " + " | ".join(headings) + " |", "|" + " --- |" * len(headings)]
    return lines + [row(record, choice) for record in records]


def comparison(cell, old, new):
    lines = []
    for label, record in (("before", old), ("after", new)):
        lines.append(f"| {cell} | {label} | {record['point']} | {rounded(record.get('ff', {}).get('worst'))} "
                     f"| {rounded(record.get('tt', {}).get('worst'))} | {rounded(record.get('rise'), 1e9)} "
                     f"| {rounded(record.get('fall'), 1e9)} | {record.get('sites') or '-'} |")
    return lines


def closest(cell, records):
    """What came nearest when no point of a cell qualifies."""
    measured = [record for record in records if record["status"] == "measured"]
    if not measured:
        return f"No point of {cell} qualifies, and none was measured."
    least = min(measured, key=lambda record: record["ff"]["worst"])
    timed = [record for record in measured if number(record.get("rise")) and number(record.get("fall"))]
    text = (f"No point of {cell} qualifies. The least worst-state leakage at ff is {rounded(least['ff']['worst'])} pW "
            f"at {least['point']}, refused for {refusal(least)}.")
    if timed:
        fastest = min(timed, key=lambda record: max(record["rise"], record["fall"]))
        text += (f" The fastest point is {fastest['point']} with a rise of {rounded(fastest['rise'], 1e9)} ns and a "
                 f"fall of {rounded(fastest['fall'], 1e9)} ns, refused for {refusal(fastest)}.")
    return text


def report(results):
    by_cell = {cell: [record for record in results["points"] if record["cell"] == cell] for cell in SWEPT}
    choices, summary, sections = [], [], []
    for cell, records in by_cell.items():
        old = next(record for record in records if record["point"] == before(cell))
        new = choose(records)
        if new is None:
            choices.append(closest(cell, records))
        else:
            summary += comparison(cell, old, new)
        counts = {status: sum(record["status"] == status for record in records) for status in ("measured", "failed", "refused")}
        qualified = sum(refusal(record) is None for record in records)
        sections += [f"### {cell}", "",
                     f"Of the {len(records)} points, {counts['measured']} were measured, {counts['failed']} failed in a "
                     f"tool or a result and {counts['refused']} could not be drawn. {qualified} qualify.", "",
                     *table(cell, records, new), ""]
    storing = {cell: choose(by_cell[cell]) for cell in write.CELLS}
    unchosen = [cell for cell, record in storing.items() if record is None]
    if unchosen:
        goal = (f"{' and '.join(unchosen)} has no qualifying point, so the goal of at most 0.5 nW worst-state "
                "leakage at ff 125 C for the worst storing cell is not met.")
    else:
        worst_storing = max(record["ff"]["worst"] for record in storing.values())
        goal = (f"The worst storing cell leaks {rounded(worst_storing)} pW in its worst state at ff 125 C after "
                f"the study, so the goal of at most 500 pW is {'met' if worst_storing <= 500 else 'not met'}.")
    grid_rows = [
        "| ocx_inv_x1 | L output in 0.45, 0.50, 0.55, 0.60 | 0.30, 0.40 | 0.30, 0.40, 0.50, 0.60 | none | 32 |",
        "| ocx_c2_x1 | L input and feedback, tied, and L output, each in 0.45, 0.50, 0.55, 0.60 | 0.30, 0.40 "
        "| 0.30, 0.45, 0.60 | none | 96 |",
        "| ocx_c2r_x1 | as ocx_c2_x1, with L reset equal to L input and feedback | 0.30, 0.40 | 0.30, 0.45, 0.60 "
        "| 0.30 and 0.30 | 96 |",
    ]
    return "\n".join([
        f"This file is generated by `{COMMAND} report` from build/sweep/results.json, which `{COMMAND}` writes.",
        "",
        "# Sizing of the release 1 cells for standby leakage",
        "",
        "The library exists to keep logic alive in standby on 3.3 V, so we size ocx_inv_x1, ocx_c2_x1 and "
        "ocx_c2r_x1 for the least worst-state leakage at ff, 3.6 V and 125 C, the corner where leakage is worst. "
        "We draw every point of a grid of gate lengths and strip widths with the cell generator, extract it with "
        "`signoff extract` and simulate the extracted netlist in ngspice, each point in a folder of its own under "
        "build/sweep.",
        "",
        "## Measurements",
        "",
        "Each point is measured as follows, with one thread per ngspice run and a fixed maximum time step.",
        "",
        "| Figure | Bench | Conditions |",
        "| --- | --- | --- |",
        "| Leakage, worst state and mean | DC operating point of every legal state, as in benches/leakage.py "
        "| ff 3.6 V 125 C, and tt 3.3 V 25 C |",
        "| Rise and fall transition, slowest arc of each | benches/drive.py, 0.5 ns input, four ocx_inv_x1 inputs "
        "and 5 fF | ss 3.0 V 125 C |",
        "| Write, pass or fail | the steps of benches/write.py | ss 3.0 V at 125 C and at -40 C |",
        "| Area | sites of the drawn cell, 0.48 um each | |",
        "",
        "x1 counts four inputs of ocx_inv_x1 as it will be drawn, so the load follows the choice. Each inverter "
        "point drives four copies of itself. The inverter is swept first, and the C-elements then drive four of "
        "the chosen inverter in the drive and write benches.",
        "",
        "## Grid",
        "",
        "| Cell | Lengths (um) | W nmos (um) | W pmos (um) | Reset strip W nmos and W pmos (um) | Points |",
        "| --- | --- | --- | --- | --- | --- |",
        *grid_rows,
        "",
        "A point qualifies when its slowest rise and fall are at most 1.0 ns, both writes pass (C-elements), and "
        f"it is at most {GROWTH} sites wider than the cell before the study (3 sites for ocx_inv_x1, 12 for ocx_c2_x1, 14 for "
        "ocx_c2r_x1). Among the qualifying points of a cell we choose the least worst-state leakage at ff, and "
        "break ties within a relative 1e-9 by the worst-state leakage at tt, then by area. A point that fails in a "
        "tool or gives an unreadable result is recorded as failed with the reason and never qualifies.",
        "",
        "## Choice",
        "",
        "The before point holds the sizes before the study, 0.45 um lengths and 0.30 um widths. The C-elements "
        "drive four of the chosen inverter at both points.",
        "",
        "| Cell | Sizes | Point | ff worst (pW) | tt worst (pW) | Rise at ss (ns) | Fall at ss (ns) | Sites |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        *summary,
        "",
        *itertools.chain.from_iterable((text, "") for text in choices),
        goal,
        "",
        "## Not swept",
        "",
        "The input and feedback lengths of the C-elements were tied to one stack length, and the reset length of "
        "ocx_c2r_x1 was tied to it too. The output stage shares its diffusion strips, and so its widths, with the "
        "input stack and the feedback devices, so the output width was not swept apart from theirs. The reset strip "
        "of ocx_c2r_x1 stayed at 0.30 um for both devices. No length above 0.60 um was tried, and ocx_tie was not "
        "swept.",
        "",
        "## Points",
        "",
        *sections,
        "## Run",
        "",
        f"`{COMMAND}` measured {len(results['points'])} points in {results['seconds']:.0f} s on {results['cores']} "
        f"cores, and `{COMMAND} report` wrote this file.",
        "",
    ])


def main(arguments):
    if arguments == ["report"]:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(report(json.loads(RESULTS.read_text())))
        print(f"wrote {REPORT.relative_to(ROOT)}")
        return 0
    if arguments:
        print(f"usage: {COMMAND} [report]", file=sys.stderr)
        return 2
    results = sweep()
    FOLDER.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    failed = [record for record in results["points"] if record["status"] == "failed"]
    for record in failed:
        print(f"{record['cell']} {record['point']}: failed, {record['reason']}")
    print(f"wrote {RESULTS.relative_to(ROOT)}: {len(results['points'])} points in {results['seconds']:.0f} s, "
          f"{len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
