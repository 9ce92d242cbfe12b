"""Sizing sweep of the cells for the least standby leakage.

Every point is drawn, refused from its site count when it is more than four sites wider than
its cell's reference, and otherwise extracted and measured in a folder of its own under
build/sweep. The C-elements and the mutex go in three stages: their stacks (the mutex's core)
at one output size, the output grid at the stack of least leakage, and the best outputs found
there at the other kept stacks. choose() takes the point of least worst-state leakage at ff
among those that meet drive, write and the site limit.
"""

import argparse
import copy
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
from dataclasses import dataclass
from pathlib import Path

import gdstk

from benches import drive, leakage, write
from ocelx import sizing
from ocelx.cells import CELLS
from ocelx.characterise import bisect, measure, pulse, spice
from ocelx.primitives import LAYERS, TEMPLATE, DrawingError

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "sweep"
RESULTS = FOLDER / "results.json"
REPORT = ROOT / "doc" / "reports" / "sizing.md"
COMMAND = "build/venv/bin/python -m benches.sizing"

INVERTER = "ocx_inv_x1"
BUFFER = "ocx_buf_x2"
GATED = "ocx_gc2_x1"
C_ELEMENTS = ("ocx_c2_x1", "ocx_c2r_x1", "ocx_c3_x1", "ocx_c2t_x1", GATED)
MUTEX = "ocx_mutex_x1"
SWEPT = (INVERTER, BUFFER, *C_ELEMENTS, MUTEX)

# Cells swept in stages, by the length of their benches, longest first, so the pool ends evenly
BY_LENGTH = ("ocx_c2r_x1", GATED, "ocx_c3_x1", MUTEX, "ocx_c2t_x1", "ocx_c2_x1")

# Inverter, as in release 1
INVERTER_LENGTHS = (0.45, 0.50, 0.55, 0.60)
INVERTER_NMOS_WIDTHS = (0.30, 0.40)
INVERTER_PMOS_WIDTHS = (0.30, 0.40, 0.50, 0.60)

# C-element stacks, with input and feedback at one length, and at the least widths or at
# those of the release 1 choice (W nmos, W pmos)
STACK_LENGTHS = (0.45, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00)
STACK_WIDTHS = ((0.30, 0.30), (0.40, 0.60))

# Reset pair of ocx_c2r_x1, at the stack's length or at this one
RESET_LENGTH = 0.60
RESET_WIDTH = 0.30

# Inverter that makes !E in ocx_gc2_x1, swept with the stack. It drives only gates of the stack,
# so it stays at the least widths. At L 0.45 um its off device leaks about as much as the rest of
# the cell at ff, and the site limit decides how long it can be beside a long stack.
ENABLE_LENGTHS = (0.45, 0.60, 0.80)
ENABLE_WIDTH = 0.30

# Core of the mutex: the NAND pair, the filter, and the first inverter of each grant buffer,
# whose devices drive only gates inside the cell. The NAND and filter devices share the first
# strips (W nmos, W pmos). The buffer's first inverter stays at the hand sizes' widths.
MUTEX_INPUT_LENGTHS = STACK_LENGTHS
MUTEX_FILTER_LENGTHS = (0.45, 0.60, 0.80, 1.00)
MUTEX_BUFFER_LENGTHS = (0.45, 0.60, 0.80, 1.00)
MUTEX_WIDTHS = ((0.30, 0.30), (0.40, 0.40))
MUTEX_BUFFER_WIDTHS = (0.30, 0.40)

# Output stages of the C-elements, the mutex and the buffer
OUTPUT_LENGTHS = (0.45, 0.50, 0.55, 0.60)
OUTPUT_NMOS_WIDTHS = (0.40, 0.55, 0.70)
OUTPUT_PMOS_WIDTHS = (0.60, 0.80, 1.00)
BUFFER_NMOS_WIDTHS = (0.40, 0.55, 0.70)
BUFFER_PMOS_WIDTHS = (1.00, 1.15, 1.30, 1.45, 1.60)

# Output of the stack stage (L, W nmos, W pmos). The output stage sweeps the output grid at
# the best stack, and the other stacks take the best outputs found there.
STACK_STAGE_OUTPUT = (0.60, 0.55, 0.80)
KEPT_STACKS = 2
KEPT_OUTPUTS = 4

# Sites that a point may add to its cell's reference
GROWTH = 4

# Load of the RN pulse, the largest of the tables, which the Liberty figure is taken at
PULSE_LOADS = pulse.PULSE_LOADS[-1:]

# Relative difference under which two figures tie. Leakage figures this close differ by far
# less than they move with gmin (under 2 %, as the leakage bench shows), so they are no real
# difference.
TIE = 1e-3

# Lengths that the specification's "L near 0.45 um" covers
NEAR_MINIMUM = 0.60

PASS = "pass"

# Point name label, size kind and key of each swept size
FIELDS = {
    INVERTER: (("L", "length", "output"), ("Wn", "width", "nmos"), ("Wp", "width", "pmos")),
    BUFFER: (("Lo", "length", "output"), ("Won", "width", "output_nmos"), ("Wop", "width", "output_pmos")),
    "c_element": (("Ls", "length", "input"), ("Lr", "length", "reset"), ("Le", "length", "enable"),
                  ("Wn", "width", "nmos"), ("Wp", "width", "pmos"), ("Lo", "length", "output"),
                  ("Won", "width", "output_nmos"), ("Wop", "width", "output_pmos")),
    MUTEX: (("Li", "length", "input"), ("Lf", "length", "filter"), ("Lb", "length", "buffer"),
            ("Wn", "width", "nmos"), ("Wp", "width", "pmos"), ("Lo", "length", "output"),
            ("Won", "width", "output_nmos"), ("Wop", "width", "output_pmos")),
}
OUTPUT_KEYS = (("length", "output"), ("width", "output_nmos"), ("width", "output_pmos"))


def settings():
    """The grid and the rule, which the results keep so that the report describes its own run."""
    return {
        "inverter": [INVERTER_LENGTHS, INVERTER_NMOS_WIDTHS, INVERTER_PMOS_WIDTHS],
        "stack_lengths": STACK_LENGTHS, "stack_widths": STACK_WIDTHS,
        "reset_length": RESET_LENGTH, "reset_width": RESET_WIDTH,
        "enable_lengths": ENABLE_LENGTHS, "enable_width": ENABLE_WIDTH,
        "output": [OUTPUT_LENGTHS, OUTPUT_NMOS_WIDTHS, OUTPUT_PMOS_WIDTHS],
        "buffer": [OUTPUT_LENGTHS, BUFFER_NMOS_WIDTHS, BUFFER_PMOS_WIDTHS],
        "stack_stage_output": STACK_STAGE_OUTPUT, "kept_stacks": KEPT_STACKS, "kept_outputs": KEPT_OUTPUTS,
        "growth": GROWTH, "pulse_load": PULSE_LOADS[0],
        "mutex_input_lengths": MUTEX_INPUT_LENGTHS, "mutex_filter_lengths": MUTEX_FILTER_LENGTHS,
        "mutex_buffer_lengths": MUTEX_BUFFER_LENGTHS, "mutex_widths": MUTEX_WIDTHS,
        "mutex_buffer_widths": MUTEX_BUFFER_WIDTHS,
    }


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    point: str
    sizes: dict
    folder: Path
    limit: int
    stage: str = "grid"
    load: Path | None = None


# Grid

def fields(cell):
    if cell in FIELDS:
        return FIELDS[cell]
    own = {"Lr": pulse.CELL, "Le": GATED}
    return tuple(field for field in FIELDS["c_element"] if own.get(field[0], cell) == cell)


def name(cell, sizes):
    """Point name from its swept sizes. Input and feedback share Ls, which the grid always ties."""
    return "_".join(f"{label}{sizes[kind][key]:.2f}" for label, kind, key in fields(cell))


def named(cell, entries):
    return {name(cell, sizes): sizes for sizes in entries}


def inverter_grid():
    return named(INVERTER, ({"length": {"output": length}, "width": {"nmos": nmos, "pmos": pmos}}
                            for length, nmos, pmos in itertools.product(
                                INVERTER_LENGTHS, INVERTER_NMOS_WIDTHS, INVERTER_PMOS_WIDTHS)))


def with_output(sizes, output):
    """A copy of the sizes with the output stage's length and widths replaced."""
    entry = copy.deepcopy(sizes)
    for (kind, key), value in zip(OUTPUT_KEYS, output, strict=True):
        entry[kind][key] = value
    return entry


def buffer_grid(inverter):
    """Output stages of ocx_buf_x2 behind an input stage of the inverter's sizes."""
    first = {"length": {"input": inverter["length"]["output"]},
             "width": {"nmos": inverter["width"]["nmos"], "pmos": inverter["width"]["pmos"]}}
    return named(BUFFER, (with_output(first, output) for output in itertools.product(
        OUTPUT_LENGTHS, BUFFER_NMOS_WIDTHS, BUFFER_PMOS_WIDTHS)))


def stack_grid(cell):
    """Stack points of a C-element at the stack stage's output."""
    entries = []
    for length, (nmos, pmos) in itertools.product(STACK_LENGTHS, STACK_WIDTHS):
        sizes = {"length": {"input": length, "feedback": length}, "width": {"nmos": nmos, "pmos": pmos}}
        if cell == GATED:
            for enable in ENABLE_LENGTHS:
                entry = copy.deepcopy(sizes)
                entry["length"]["enable"] = enable
                entry["width"].update(enable_nmos=ENABLE_WIDTH, enable_pmos=ENABLE_WIDTH)
                entries.append(with_output(entry, STACK_STAGE_OUTPUT))
            continue
        if cell != pulse.CELL:
            entries.append(with_output(sizes, STACK_STAGE_OUTPUT))
            continue
        for reset in sorted({length, RESET_LENGTH}):
            entry = copy.deepcopy(sizes)
            entry["length"]["reset"] = reset
            entry["width"].update(reset_nmos=RESET_WIDTH, reset_pmos=RESET_WIDTH)
            entries.append(with_output(entry, STACK_STAGE_OUTPUT))
    return named(cell, entries)


def core_grid():
    """Core points of the mutex at the stack stage's output."""
    buffer_nmos, buffer_pmos = MUTEX_BUFFER_WIDTHS
    entries = []
    for input_length, filter_length, buffer_length, (nmos, pmos) in itertools.product(
            MUTEX_INPUT_LENGTHS, MUTEX_FILTER_LENGTHS, MUTEX_BUFFER_LENGTHS, MUTEX_WIDTHS):
        sizes = {"length": {"input": input_length, "filter": filter_length, "buffer": buffer_length},
                 "width": {"nmos": nmos, "pmos": pmos, "buffer_nmos": buffer_nmos, "buffer_pmos": buffer_pmos}}
        entries.append(with_output(sizes, STACK_STAGE_OUTPUT))
    return named(MUTEX, entries)


def first_grid(cell):
    return core_grid() if cell == MUTEX else stack_grid(cell)


def first_stage(cell):
    """Name of the first stage of a cell swept in stages."""
    return "core" if cell == MUTEX else "stack"


def output_grid(cell, sizes):
    """Output points of a C-element or the mutex at the stack or core of the given sizes."""
    return named(cell, (with_output(sizes, output) for output in itertools.product(
        OUTPUT_LENGTHS, OUTPUT_NMOS_WIDTHS, OUTPUT_PMOS_WIDTHS)))


def stack_of(sizes):
    """The sizes of a C-element point other than its output stage, as a key."""
    return tuple(sorted((kind, key, value) for kind in ("length", "width") for key, value in sizes[kind].items()
                        if (kind, key) not in OUTPUT_KEYS))


def output_of(sizes):
    return tuple(sizes[kind][key] for kind, key in OUTPUT_KEYS)


def stack_name(cell, sizes):
    return "_".join(f"{label}{sizes[kind][key]:.2f}" for label, kind, key in fields(cell)
                    if (kind, key) not in OUTPUT_KEYS)


def output_name(sizes):
    return "_".join(f"{label}{value:.2f}" for label, value in zip(("Lo", "Won", "Wop"), output_of(sizes)))


# Reference

def reference(cell):
    """The reference's sizes, its sites and the most sites a point may take."""
    sizes = sizing.reference(cell)
    count = sites(CELLS[cell](sizes=sizes))
    return {"sizes": sizes, "sites": count, "limit": count + GROWTH}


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
    cases = [(cell, netlist, state, corner.vdd) for state in states]
    powers = leakage.simulate(corner, cases, "leakage", folder=folder)
    figures = {leakage.when(state): power for state, power in zip(states, powers, strict=True)}
    worst = max(figures, key=figures.get)
    return {"worst": figures[worst], "worst_state": worst, "mean": sum(powers) / len(powers), "states": figures}


def renamed(netlist, folder):
    """A copy of the point's netlist with the subcircuit named CELL_point.

    The drive bench loads a cell with an ocx_inv_x1 of another point, so the point's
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
    for vector in ["time"] + [f"v({pin.lower()})" for pin in [*bench.start, *bench.outputs]]:
        drive.column(columns, vector)
    return columns


def loads(cell, netlist, load, folder):
    """The point's netlist for the bench, and the inverter that loads it.

    An inverter point loads itself, because x1 counts four inputs of the inverter as drawn.
    """
    point = renamed(netlist, folder)
    return point, (point if cell == INVERTER else load)


def outputs_of(cell):
    """The outputs whose drive the choice checks one by one, none for a cell of one output."""
    outputs = drive.CELLS[cell].outputs
    return outputs if len(outputs) > 1 else ()


def by_output(cell, found):
    """Slowest rise and fall of each output of a cell with several. An output without both
    senses raises, so the point fails."""
    figures = {}
    for output in outputs_of(cell):
        edges = [edge for edge in found if edge.output == output]
        if {edge.rising for edge in edges} != {True, False}:
            raise SweepError(f"the drive bench gave no rise and fall of {output}")
        figures[output] = {"rise": drive.worst(edges, True).transition, "fall": drive.worst(edges, False).transition}
    return figures


def run_bench(cell, point, load, folder, temp=None):
    """The edges of one run of the drive bench at ss, or the reason why the output did not follow."""
    corner = spice.corners()["ss"]
    columns = checked(drive.simulate(cell, corner, folder, temp, point, load), cell)
    try:
        return drive.edges(columns, cell, corner.vdd), None
    except measure.MeasureError as error:
        return None, str(error)


def measure_point(cell, netlist, folder, load=None):
    """Leakage, transitions and, for a storing cell, writes of one point.

    A bench that cannot run raises, so the point fails. An output that does not follow its
    steps fails only the drive or the write.
    """
    figures = {
        "ff": leakages(cell, netlist, spice.STANDBY, folder / "leakage_ff"),
        "tt": leakages(cell, netlist, spice.corners()["tt"], folder / "leakage_tt"),
    }
    point, load = loads(cell, netlist, load, folder / "drive")
    found, error = run_bench(cell, point, load, folder / "drive")
    if error:
        figures.update(rise=None, fall=None, drive=error)
    else:
        figures.update(rise=drive.worst(found, True).transition, fall=drive.worst(found, False).transition, drive=None)
        if outputs_of(cell):
            figures["outputs"] = by_output(cell, found)
    figures["write"] = {}
    if cell in write.CELLS:
        for label, temp in write.TEMPERATURES.items():
            # The write at the corner's own temperature is the drive run itself
            if temp is not None:
                _, error = run_bench(cell, point, load, folder / f"write_{label}", temp)
            figures["write"][label] = error or PASS
    return figures


def sweep_point(job):
    """Record of one point: refused when it cannot be drawn, wide when it is over the site
    limit, failed when a tool or a result fails, and otherwise measured. A qualifying
    ocx_c2r_x1 also gets its RN pulse."""
    start = time.monotonic()
    record = {"cell": job.cell, "point": job.point, "stage": job.stage, "sizes": job.sizes, "sites": None,
              "limit": job.limit, "status": "measured", "reason": None,
              "load": str(job.load.relative_to(ROOT)) if job.load else None}
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)
    try:
        record["sites"] = draw(job.cell, job.sizes, job.folder)
        if record["sites"] > job.limit:
            record.update(status="wide", reason=f"{record['sites']} sites, over the limit of {job.limit}")
        else:
            record.update(measure_point(job.cell, extract(job.cell, job.folder), job.folder, job.load))
            if job.cell == pulse.CELL and refusal(record) is None:
                record.update(pulse_width(job.folder))
    except DrawingError as error:
        record.update(status="refused", reason=f"not drawn: {error}")
    except (SweepError, spice.SpiceError, leakage.BenchError) as error:
        record.update(status="failed", reason=str(error))
    record["seconds"] = time.monotonic() - start
    return record


def pulse_width(folder):
    """RN min_pulse_width in ns at ss and the largest load, over every state with Q = 1, of the
    ocx_c2r_x1 point in folder, by the characteriser's bisection."""
    corner = spice.corners()["ss"]
    bench = folder / "pulse"
    result = bench / "result.txt"
    try:
        if result.exists():
            result.unlink()
        spice.run(pulse.deck(corner, folder / "extracted" / f"{pulse.CELL}.spice", PULSE_LOADS), bench, "pulse")
        if not result.is_file():
            raise spice.SpiceError(f"{result}: the bisection wrote nothing")
        names = [pulse.search_name(state, 0) for state in pulse.STATES]
        found = bisect.boundaries(result.read_text(), names, f"{pulse.CELL} RN pulse")
    except spice.SpiceError as error:
        return {"pulse": None, "pulse_error": str(error)}
    widths = {pulse.label(state): found[pulse.search_name(state, 0)] * 1e9 for state in pulse.STATES}
    return {"pulse": pulse.widest(widths.values()), "pulse_states": widths, "pulse_error": None}


def ranked(records, key, count, qualifying_first=False):
    """The points of least ff worst leakage, one for each value of key, among those refused for
    nothing but drive, which another output may still mend."""
    eligible = [record for record in records if {kind for kind, _ in reasons(record)} <= {"drive"}]
    eligible.sort(key=lambda record: (qualifying_first and bool(reasons(record)), record["ff"]["worst"],
                                      record["tt"]["worst"], record["sites"], record["point"]))
    kept, seen = [], set()
    for record in eligible:
        value = key(record["sizes"])
        if value not in seen:
            seen.add(value)
            kept.append(record)
    return kept[:count]


def kept_stacks(records):
    """The best stacks of the stack stage, then the best one whose lengths are all near the
    minimum, so that the report can weigh the longer devices on the same outputs."""
    kept = ranked(records, stack_of, KEPT_STACKS)
    short = ranked([record for record in records if near_minimum(record)], stack_of, 1)
    seen = {stack_of(record["sizes"]) for record in kept}
    return kept + [record for record in short if stack_of(record["sizes"]) not in seen]


def sweep(cores, cells=SWEPT, kept=None):
    """The inverter first, since its choice is the load of every other cell, then the stacks
    and the mutex's cores, then the output grid at each cell's best stack with the buffer and
    the sizes before the study, then the best outputs at the other kept stacks. A run of some
    cells takes the inverter's choice from the kept records of the last run instead."""
    start = time.monotonic()
    references = {cell: reference(cell) for cell in cells}
    records = []

    def job(cell, point, sizes, stage, load=None):
        return Job(cell, point, sizes, FOLDER / cell / point, references[cell]["limit"], stage, load)

    def run(pool, jobs):
        known = {(record["cell"], record["point"]) for record in records}
        fresh = [entry for entry in jobs if (entry.cell, entry.point) not in known]
        records.extend(pool.map(sweep_point, fresh, chunksize=1))

    def of(cell, stage):
        return [record for record in records if record["cell"] == cell and record["stage"] == stage]

    elements = [cell for cell in BY_LENGTH if cell in cells]
    with multiprocessing.Pool(cores) as pool:
        if INVERTER in cells:
            run(pool, [job(INVERTER, point, sizes, "grid") for point, sizes in inverter_grid().items()])
            inverter = choose(records)
            if inverter is None:
                raise SweepError("no inverter point qualifies, so the other cells have no load to drive")
        else:
            inverter = kept_load(kept, cells)
        load = netlist_of(inverter)

        run(pool, [job(cell, point, sizes, first_stage(cell), load) for cell in elements
                   for point, sizes in first_grid(cell).items()])

        # Output grid at the best stack, with the short benches last to fill the pool
        stacks = {cell: kept_stacks(of(cell, first_stage(cell))) for cell in elements}
        jobs = [job(cell, point, sizes, "output", load) for cell in elements for kept_stack in stacks[cell][:1]
                for point, sizes in output_grid(cell, kept_stack["sizes"]).items()]
        jobs += [job(cell, "before", sizing.SIZES[cell], "before", load) for cell in elements if cell in sizing.SIZES]
        if BUFFER in cells:
            jobs += [job(BUFFER, point, sizes, "output", load)
                     for point, sizes in buffer_grid(inverter["sizes"]).items()]
        run(pool, jobs)

        # Best outputs at the other kept stacks
        outputs = {}
        for cell in elements:
            best = [record for record in records if record["cell"] == cell and record["stage"] != "before"
                    and stacks[cell] and stack_of(record["sizes"]) == stack_of(stacks[cell][0]["sizes"])]
            outputs[cell] = ranked(best, output_of, KEPT_OUTPUTS, qualifying_first=True)
        jobs = []
        for cell in elements:
            for kept_stack, best in itertools.product(stacks[cell][1:], outputs[cell]):
                sizes = with_output(kept_stack["sizes"], output_of(best["sizes"]))
                jobs.append(job(cell, name(cell, sizes), sizes, "other", load))
        run(pool, jobs)

    seconds = time.monotonic() - start
    records.sort(key=order)
    command = f"{COMMAND} --jobs {cores}" + ("" if set(cells) == set(SWEPT) else f" --cells {' '.join(cells)}")
    return {"grid": settings(), "references": references, "inverter": inverter["point"],
            "stacks": {cell: [stack_name(cell, kept_stack["sizes"]) for kept_stack in stacks[cell]]
                       for cell in elements},
            "outputs": {cell: [output_name(best["sizes"]) for best in outputs[cell]] for cell in elements},
            "runs": [{"command": command, "cells": list(cells), "cores": cores, "seconds": seconds,
                      "points": len(records), "measured": sum(record["status"] == "measured" for record in records)}],
            "points": records}


def order(record):
    return SWEPT.index(record["cell"]), record["stage"], record["point"]


def of_cell(records, cell):
    return [record for record in records if record["cell"] == cell]


def netlist_of(inverter):
    return FOLDER / INVERTER / inverter["point"] / "extracted" / f"{INVERTER}.spice"


# Kept results

def loaded(path=RESULTS):
    """The results of the last sweep, after raising on a missing or garbled file."""
    try:
        results = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: {error}") from None
    problem = garbled(results)
    if problem:
        raise SweepError(f"{path}: {problem}")

    # A file from before runs of some cells holds one run of every cell it has records of
    if "runs" not in results:
        points = results["points"]
        results["runs"] = [{
            "command": f"{results.pop('command')} --jobs {results['cores']}",
            "cells": [cell for cell in SWEPT if of_cell(points, cell)], "cores": results.pop("cores"),
            "seconds": results.pop("seconds"), "points": len(points),
            "measured": sum(record["status"] == "measured" for record in points)}]
    return results


def garbled(results):
    """What makes the results unreadable, or None."""
    if not isinstance(results, dict):
        return "not a table of results"
    fields = ["grid", "references", "inverter", "stacks", "outputs", "points"]
    fields += ["runs"] if "runs" in results else ["command", "cores", "seconds"]
    missing = [field for field in fields if field not in results]
    if missing:
        return f"no {', '.join(missing)}"
    for field in ("grid", "references", "stacks", "outputs"):
        if not isinstance(results[field], dict):
            return f"{field} is not a table"
    if not isinstance(results["points"], list):
        return "points is not a list"
    if "runs" in results and not (isinstance(results["runs"], list) and all(
            isinstance(run, dict) and {"command", "cells", "cores", "seconds", "points", "measured"} <= set(run)
            for run in results["runs"])):
        return "runs is garbled"
    for index, record in enumerate(results["points"]):
        readable = isinstance(record, dict) and record.get("cell") in SWEPT and isinstance(record.get("sizes"), dict)
        if not readable or not all(isinstance(record.get(key), str) for key in ("point", "stage", "status")):
            return f"point {index} is garbled"
        entry = results["references"].get(record["cell"])
        if not isinstance(entry, dict) or not whole(entry.get("sites")) or not whole(entry.get("limit")):
            return f"{record['cell']} has points but no reference"
    return None


def kept_for(cells, path=RESULTS):
    """The kept results that a run of some cells joins, after checking that they were swept on
    the present grid and that their inverter can load the run."""
    kept = loaded(path)
    current = json.loads(json.dumps(settings()))
    differing = sorted(key for key, value in kept["grid"].items() if key in current and current[key] != value)
    if differing:
        raise SweepError(f"{path}: the kept records were swept on another grid ({', '.join(differing)})")
    kept_load(kept, cells)
    return kept


def kept_load(kept, cells):
    """The inverter point that the kept records choose, which loads every cell of the run.

    It must be the one that loaded the kept records, so that every cell of the report drives
    the same inverter.
    """
    inverter = choose(of_cell(kept["points"], INVERTER))
    if inverter is None:
        raise SweepError(f"no kept point of {INVERTER} qualifies, so the cells have no load to drive")
    if inverter["point"] != kept["inverter"]:
        raise SweepError(f"the kept records choose {INVERTER} {inverter['point']}, but the kept run loaded "
                         f"{kept['inverter']}")
    netlist = netlist_of(inverter)
    if not netlist.is_file():
        raise SweepError(f"{netlist}: the chosen inverter's netlist is missing")
    relative = str(netlist.relative_to(ROOT))
    stale = sorted({record["cell"] for record in kept["points"] if record["cell"] not in cells
                    and record.get("load") not in (None, relative)})
    if stale:
        raise SweepError(f"kept records of {', '.join(stale)} drove another load than {relative}")
    return inverter


def merged(kept, fresh):
    """The kept results with every record, reference and kept stack of the freshly swept cells
    replaced by the fresh ones, and the fresh run added to the runs."""
    cells = set(fresh["references"])

    def joined(field):
        return {**{cell: value for cell, value in kept[field].items() if cell not in cells}, **fresh[field]}

    points = [record for record in kept["points"] if record["cell"] not in cells] + fresh["points"]
    return {"grid": {**kept["grid"], **fresh["grid"]}, "references": joined("references"),
            "inverter": fresh["inverter"], "stacks": joined("stacks"), "outputs": joined("outputs"),
            "runs": kept["runs"] + fresh["runs"], "points": sorted(points, key=order)}


# Choice

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def reasons(record):
    """Why the choice refuses a point, as (kind, text) pairs, none when the point qualifies."""
    if record.get("status") != "measured":
        return [("status", f"{record.get('status')}: {record.get('reason')}")]
    found = []
    if record.get("drive"):
        found.append(("drive", f"drive: {record['drive']}"))
    else:
        for output, figures in transitions(record):
            of_output = f" of {output}" if output else ""
            for sense in ("rise", "fall"):
                value = figures.get(sense)
                if not number(value):
                    found.append(("drive", f"no {sense} transition{of_output}"))
                elif value > drive.LIMIT:
                    found.append(("drive", f"{sense}{of_output} {value * 1e9:.4g} ns over {drive.LIMIT * 1e9:g} ns"))
    if record["cell"] in write.CELLS:
        for label in write.TEMPERATURES:
            result = (record.get("write") or {}).get(label, "not run")
            if result != PASS:
                found.append(("write", f"write {label}: {result}"))
    limit, count = record.get("limit"), record.get("sites")
    if not whole(limit):
        found.append(("sites", "no site limit"))
    elif not whole(count) or count > limit:
        found.append(("sites", f"{count} sites, over the limit of {limit}"))
    for corner in ("ff", "tt"):
        if not number((record.get(corner) or {}).get("worst")):
            found.append(("leakage", f"no {corner} leakage"))
    return found


def transitions(record):
    """The rise and fall that the choice checks, as (output, figures) pairs: each output's own
    for a cell with several, and the slowest of the cell for the others."""
    outputs = outputs_of(record["cell"])
    if not outputs:
        return [("", {"rise": record.get("rise"), "fall": record.get("fall")})]
    found = record.get("outputs")
    found = found if isinstance(found, dict) else {}
    return [(output, found.get(output) if isinstance(found.get(output), dict) else {}) for output in outputs]


def refusal(record):
    """Why the choice refuses a point, or None when the point qualifies."""
    return "; ".join(text for _, text in reasons(record)) or None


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


def near_minimum(record):
    """Whether every length of the point is within the specification's "L near 0.45 um"."""
    return all(value <= NEAR_MINIMUM + 1e-9 for value in record["sizes"]["length"].values())


# Report

def rounded(value, scale=1.0):
    """Three significant figures, or a dash for a missing figure."""
    if not number(value):
        return "-"
    value = float(f"{value * scale:.3g}")
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:#.3g}"


def size(record, kind, key):
    value = record["sizes"].get(kind, {}).get(key)
    return f"{value:.2f}" if number(value) else "-"


def sized(cell, sizes):
    """The swept sizes of a point in words."""
    return ", ".join(f"{label} {sizes[kind][key]:.2f}" for label, kind, key in fields(cell))


# Order of the keys in ocelx/sizes.toml
TABLE_ORDER = ("input", "feedback", "filter", "buffer", "output", "reset", "nmos", "pmos", "buffer_nmos", "buffer_pmos",
               "output_nmos", "output_pmos", "reset_nmos", "reset_pmos")


def toml(cell, sizes):
    def place(key):
        return (TABLE_ORDER.index(key) if key in TABLE_ORDER else len(TABLE_ORDER), key)

    def entries(kind):
        keys = sorted(sizes[kind], key=place)
        return ", ".join(f"{key} = {sizes[kind][key]:.2f}" for key in keys)

    return [f"[{cell}]", f"length = {{{entries('length')}}}", f"width = {{{entries('width')}}}"]


def verdict(record, choice):
    if record is choice:
        return "chosen"
    reason = refusal(record)
    return f"refused, {reason}" if reason else "qualifies"


def written(result):
    return "pass" if result == PASS else ("-" if result is None else "fail")


def pulse_text(record):
    if record.get("pulse_error"):
        return f"failed, {record['pulse_error']}"
    return rounded(record.get("pulse"))


def headings(cell):
    names = ["Point", *(label for label, _, _ in fields(cell)), "Sites", "ff worst (pW)", "ff worst state",
             "ff mean (pW)", "tt worst (pW)"]
    names += [f"{output} {sense} (ns)" for output in outputs_of(cell) for sense in ("rise", "fall")] or \
        ["Rise (ns)", "Fall (ns)"]
    if cell in write.CELLS:
        names += ["Write 125 C", "Write -40 C"]
    if cell == pulse.CELL:
        names.append("RN pulse (ns)")
    return names + ["Verdict"]


def row(record, choice):
    cell = record["cell"]
    cells = [record["point"], *(size(record, kind, key) for _, kind, key in fields(cell)),
             str(record.get("sites") or "-")]
    ff, tt = record.get("ff") or {}, record.get("tt") or {}
    cells += [rounded(ff.get("worst")), ff.get("worst_state", "-"), rounded(ff.get("mean")), rounded(tt.get("worst"))]
    cells += [rounded(figures.get(sense), 1e9) for _, figures in transitions(record) for sense in ("rise", "fall")]
    if cell in write.CELLS:
        cells += [written((record.get("write") or {}).get(label)) for label in write.TEMPERATURES]
    if cell == pulse.CELL:
        cells.append(pulse_text(record))
    cells.append(verdict(record, choice))
    return "| " + " | ".join(cells) + " |"


def table(cell, records, choice):
    names = headings(cell)
    lines = ["| " + " | ".join(names) + " |", "|" + " --- |" * len(names)]
    return lines + [row(record, choice) for record in records]


def wide_summary(cell, records):
    """The lengths of the points refused from their site count, with their sites."""
    wide = [record for record in records if record["status"] == "wide"]
    if not wide:
        return []
    groups = {}
    for record in wide:
        lengths = tuple((label, size(record, kind, key)) for label, kind, key in fields(cell) if kind == "length")
        groups.setdefault(lengths, set()).add(record["sites"])
    lines = [f"{len(wide)} points were over the limit of {wide[0]['limit']} sites and were not extracted. By their "
             "lengths in um, they took these sites.", "",
             "| " + " | ".join(label for label, _ in next(iter(groups))) + " | Sites |",
             "|" + " --- |" * (len(next(iter(groups))) + 1)]
    for lengths, counts in sorted(groups.items()):
        low, high = min(counts), max(counts)
        span = str(low) if low == high else f"{low} to {high}"
        lines.append("| " + " | ".join(value for _, value in lengths) + f" | {span} |")
    return lines + [""]


def counted(records):
    counts = {status: sum(record["status"] == status for record in records)
              for status in ("measured", "failed", "refused", "wide")}
    qualified = sum(refusal(record) is None for record in records)
    if len(records) == 1:
        happened = {"measured": "was measured", "wide": "was over the site limit",
                    "failed": "failed in a tool or a result", "refused": "could not be drawn"}
        return (f"The point {happened.get(records[0]['status'], records[0]['status'])} and "
                f"{'qualifies' if qualified else 'does not qualify'}.")
    return (f"Of the {len(records)} points, {counts['measured']} were measured, {counts['wide']} were over the site "
            f"limit, {counts['failed']} failed in a tool or a result and {counts['refused']} could not be drawn. "
            f"{qualified} qualify.")


def closest(cell, records):
    """What came nearest when no point of a cell qualifies."""
    measured = [record for record in records if record["status"] == "measured" and number(record["ff"]["worst"])]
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


def figures_row(cell, label, record):
    ff, tt = record.get("ff") or {}, record.get("tt") or {}
    pulse_cell = pulse_text(record) if cell == pulse.CELL else ""
    return (f"| {cell} | {label} | {sized(cell, record['sizes'])} | {record.get('sites') or '-'} "
            f"| {rounded(ff.get('worst'))} | {rounded(tt.get('worst'))} | {rounded(record.get('rise'), 1e9)} "
            f"| {rounded(record.get('fall'), 1e9)} | {pulse_cell} |")


def departure(cell, records, choice):
    """The leakage that stack, feedback and reset lengths over NEAR_MINIMUM buy on one cell."""
    if choice is None:
        return f"{cell} has no chosen point."
    longest = max(choice["sizes"]["length"].values())
    if near_minimum(choice):
        return f"Every length of the chosen {cell} is at most {NEAR_MINIMUM:.2f} um, so it does not depart."
    short = choose([record for record in records if near_minimum(record)])
    text = (f"The chosen {cell} has devices up to {longest:.2f} um long and leaks "
            f"{rounded(choice['ff']['worst'])} pW in its worst state at ff 125 C.")
    if short is None:
        return text + f" No point of this run with every length at most {NEAR_MINIMUM:.2f} um qualifies."
    gain = short["ff"]["worst"] - choice["ff"]["worst"]
    return text + (f" The best qualifying point of this run with every length at most {NEAR_MINIMUM:.2f} um, "
                   f"{short['point']}, leaks {rounded(short['ff']['worst'])} pW, so the longer devices save "
                   f"{rounded(gain)} pW ({rounded(100 * gain / short['ff']['worst'])} %).")


def series(names):
    """Names joined in a sentence, the last with "and"."""
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def listed(values):
    return ", ".join(f"{value:.2f}" for value in values)


def widths_text(grid):
    return " or ".join(listed(pair) for pair in grid["stack_widths"])


def output_text(grid):
    length, nmos, pmos = grid["stack_stage_output"]
    return f"Lo {length:.2f}, Won {nmos:.2f}, Wop {pmos:.2f}"


def ranges(labels, values):
    return ", ".join(f"{label} in {listed(row)}" for label, row in zip(labels, values, strict=True))


def present(results):
    """The C-elements that the results hold a sweep of."""
    return [cell for cell in C_ELEMENTS if cell in results["references"]]


def grid_rows(results):
    grid = results["grid"]
    inverter = next((record for record in results["points"] if record["point"] == results["inverter"]), None)
    first = sized(INVERTER, inverter["sizes"]) if inverter else "none"
    stacks = f"Ls in {listed(grid['stack_lengths'])}, Wn and Wp at {widths_text(grid)}, at {output_text(grid)}"
    outputs = ranges(("Lo", "Won", "Wop"), grid["output"])

    def count(cell, stage):
        return sum(record["cell"] == cell and record["stage"] == stage for record in results["points"])

    rows = [f"| {INVERTER} | grid | {ranges(('L', 'Wn', 'Wp'), grid['inverter'])} | {count(INVERTER, 'grid')} |",
            f"| {BUFFER} | output | {ranges(('Lo', 'Won', 'Wop'), grid['buffer'])}, behind an input stage of the "
            f"chosen inverter ({first}) | {count(BUFFER, 'output')} |"]
    for cell in present(results):
        kept = results["stacks"].get(cell) or ["no stack"]
        extra = ""
        if cell == pulse.CELL:
            extra = (f", with Lr at Ls and at {grid['reset_length']:.2f}, and W {grid['reset_width']:.2f} for both "
                     "reset devices")
        if cell == GATED:
            extra = (f", with Le in {listed(grid['enable_lengths'])} and W {grid['enable_width']:.2f} for both "
                     "enable inverter devices")
        rows += [f"| {cell} | stack | {stacks}{extra} | {count(cell, 'stack')} |",
                 f"| {cell} | output | {outputs}, at {kept[0]} | {count(cell, 'output')} |",
                 f"| {cell} | other | {', '.join(results['outputs'].get(cell) or ['no output'])}, at "
                 f"{', '.join(kept[1:]) or 'no other stack'} | {count(cell, 'other')} |"]
    if MUTEX in results["references"]:
        kept = results["stacks"].get(MUTEX) or ["no core"]
        cores = (f"Li in {listed(grid['mutex_input_lengths'])}, Lf in {listed(grid['mutex_filter_lengths'])}, "
                 f"Lb in {listed(grid['mutex_buffer_lengths'])}, Wn and Wp at "
                 f"{' or '.join(listed(pair) for pair in grid['mutex_widths'])}, at {output_text(grid)}")
        rows += [f"| {MUTEX} | core | {cores} | {count(MUTEX, 'core')} |",
                 f"| {MUTEX} | output | {outputs}, at {kept[0]} | {count(MUTEX, 'output')} |",
                 f"| {MUTEX} | other | {', '.join(results['outputs'].get(MUTEX) or ['no output'])}, at "
                 f"{', '.join(kept[1:]) or 'no other core'} | {count(MUTEX, 'other')} |"]
    return rows


def not_tried(results):
    grid = results["grid"]
    best = "; ".join(f"{cell} at {(results['stacks'].get(cell) or ['no stack'])[0]}" for cell in present(results))
    return [
        "The input and feedback devices of a C-element always had one length, Ls, so a feedback length apart "
        f"from the inputs' was not tried. The stack widths, Wn and Wp, took only the pairs {widths_text(grid)}.",
        "",
        f"The stack stage drew every stack with its output at {output_text(grid)}. A stack that is over the site "
        "limit with this output but would fit with a shorter one was therefore not tried. The output grid was "
        f"swept in full only at the stack of least leakage of each C-element ({best}). The next best stack and "
        f"the best stack whose lengths are all at most {NEAR_MINIMUM:.2f} um took only the "
        f"{grid['kept_outputs']} best outputs found there, and every other stack took no output but the stack "
        "stage's.",
        "",
        f"The reset devices of ocx_c2r_x1 stayed at W {grid['reset_width']:.2f} um, and their length was the "
        f"stack's or {grid['reset_length']:.2f} um, no other. The input stage of {BUFFER} was held at the chosen "
        "inverter's sizes. Points over the site limit were drawn and counted but neither extracted nor measured. "
        "ocx_tie was not swept.",
        *enable_text(results),
        *mutex_not_tried(results),
    ]


def mutex_not_tried(results):
    """What the sweep of ocx_mutex_x1 left out, when the results hold one."""
    if MUTEX not in results["references"]:
        return []
    grid = results["grid"]
    best = (results["stacks"].get(MUTEX) or ["no core"])[0]
    nmos, pmos = grid["mutex_buffer_widths"]
    return [
        "",
        f"The core of {MUTEX} was drawn with its output at {output_text(grid)}, and its output grid was swept in "
        f"full only at {best}. The NAND and filter devices share their strips, so the filter's widths were never "
        f"apart from the NAND's. The first inverter of each grant buffer stayed at W {nmos:.2f} um (NMOS) and "
        f"{pmos:.2f} um (PMOS). The choice does not weigh how fast the NAND pair resolves at equal request times, "
        "nor the glitch, grant count and filter level of the sign-off's mutex rows, which the sweep does not "
        "measure.",
    ]


def enable_text(results):
    """What the sweep of ocx_gc2_x1 left out, when the results hold one."""
    if GATED not in results["references"]:
        return []
    grid = results["grid"]
    return [
        "",
        f"The enable inverter of {GATED}, which makes !E inside the cell, stayed at W {grid['enable_width']:.2f} um "
        f"for both devices, and its length was one of {series([f'{value:.2f}' for value in grid['enable_lengths']])} "
        "um, swept with the stack. "
        "The choice does not weigh the E min_pulse_width or the setup and hold of A and B against E, which the "
        "sweep does not measure.",
    ]


def grant_row(label, record):
    ff, tt = record.get("ff") or {}, record.get("tt") or {}
    drives = [rounded(figures.get(sense), 1e9) for _, figures in transitions(record) for sense in ("rise", "fall")]
    return (f"| {label} | {sized(MUTEX, record['sizes'])} | {record.get('sites') or '-'} | {rounded(ff.get('worst'))} "
            f"| {ff.get('worst_state', '-')} | {rounded(tt.get('worst'))} | " + " | ".join(drives) + " |")


def mutex_text(results, records, choice):
    """The section on ocx_mutex_x1, when the results hold a sweep of it."""
    if MUTEX not in results["references"]:
        return []
    grid = results["grid"]
    nmos, pmos = grid["mutex_buffer_widths"]
    before = next((record for record in records if record["stage"] == "before"), None)
    outputs = drive.CELLS[MUTEX].outputs
    lines = ["| Study | Sizes (um) | Sites | ff worst (pW) | ff worst state | tt worst (pW) | "
             + " | ".join(f"{output} {sense} at ss (ns)" for output in outputs for sense in ("rise", "fall")) + " |",
             "|" + " --- |" * (6 + 2 * len(outputs))]
    lines += [grant_row(label, record) for label, record in (("before", before), ("after", choice)) if record]
    return [
        "## Mutual exclusion element",
        "",
        f"{MUTEX} is swept in the same three stages as a C-element, with its core in place of the stack. The core "
        "holds the cross-coupled NAND pair (Li), the metastability filter (Lf) and the first inverter of each grant "
        "buffer (Lb), whose devices drive only gates inside the cell. The NAND and filter devices sit on the same "
        "strips, whose widths are Wn and Wp. The grant inverters are the output stage, on strips of their own. "
        f"The first inverter of each buffer stays at W {nmos:.2f} um (NMOS) and {pmos:.2f} um (PMOS), the widths "
        "that the cell was first drawn with.",
        "",
        "Each grant drives its own x1 load of four ocx_inv_x1 inputs and 5 fF. The drive bench steps both requests "
        "so that each grant rises and falls from both, and a point qualifies only when the slowest rise and the "
        "slowest fall of G1 and of G2 are each at most 1.0 ns. The cell has no write bench. The sizes before the "
        "study are the ones that the cell was first drawn with.",
        "",
        *lines,
        "",
        *([] if choice else [closest(MUTEX, records), ""]),
    ]


def section(title, cell, records, choice):
    if not records:
        return []
    measured = [record for record in records if record["status"] != "wide"]
    return [f"### {title}", "", counted(records), "", *wide_summary(cell, records), *table(cell, measured, choice), ""]


def report(results):
    grid = results["grid"]
    points = results["points"]
    cells = [cell for cell in SWEPT if cell in results["references"]]
    elements = [cell for cell in (*C_ELEMENTS, MUTEX) if cell in cells]
    by_cell = {cell: of_cell(points, cell) for cell in cells}
    choices = {cell: choose(records) for cell, records in by_cell.items()}
    befores = {cell: next((record for record in by_cell[cell] if record["stage"] == "before"), None)
               for cell in elements}
    absent = [cell for cell in SWEPT if cell not in cells]
    unswept = [f"No sweep of {series(absent)} is kept, so this report does not cover "
               f"{'it' if len(absent) == 1 else 'them'}.", ""] if absent else []

    references = ["| Cell | Reference sizes | Sites | Limit |", "| --- | --- | --- | --- |"]
    for cell in cells:
        entry = results["references"][cell]
        references.append(f"| {cell} | every length {TEMPLATE.gate_length:.2f} um, every width "
                          f"{TEMPLATE.min_width:.2f} um | {entry['sites']} | {entry['limit']} |")

    summary = []
    missing = []
    for cell in cells:
        if befores.get(cell):
            summary.append(figures_row(cell, "before", befores[cell]))
        if choices[cell]:
            summary.append(figures_row(cell, "after", choices[cell]))
        else:
            missing.append(closest(cell, by_cell[cell]))
    chosen_toml = list(itertools.chain.from_iterable(
        [*toml(cell, choices[cell]["sizes"]), ""] for cell in cells if choices[cell]))[:-1]
    unqualified = [f"The sizes before the study of {cell} do not qualify: {refusal(record)}."
                   for cell, record in befores.items() if record and refusal(record)]

    storing_cells = [cell for cell in write.CELLS if cell in cells]
    storing = ["| Cell | Before (pW) | After (pW) | Worst state after |", "| --- | --- | --- | --- |"]
    for cell in storing_cells:
        before, after = befores.get(cell) or {}, choices.get(cell) or {}
        storing.append(f"| {cell} | {rounded((before.get('ff') or {}).get('worst'))} "
                       f"| {rounded((after.get('ff') or {}).get('worst'))} "
                       f"| {(after.get('ff') or {}).get('worst_state', '-')} |")
    unchosen = [cell for cell in storing_cells if choices.get(cell) is None]
    if not storing_cells:
        goal = "No storing cell is swept in these results, so they do not show the goal of at most 500 pW."
    elif unchosen:
        goal = (f"{' and '.join(unchosen)} has no qualifying point, so the goal of at most 500 pW worst-state "
                "leakage at ff 125 C for the worst storing cell is not met.")
    else:
        worst = max(choices[cell]["ff"]["worst"] for cell in storing_cells)
        goal = (f"The worst storing cell leaks {rounded(worst)} pW in its worst state at ff 125 C after the study, "
                f"so the goal of at most 500 pW is {'met' if worst <= 500 else 'not met'}.")

    pulses = [record for record in by_cell.get(pulse.CELL, []) if "pulse" in record or "pulse_error" in record]
    pulse_lines = ["| Point | Sizes | ff worst (pW) | RN pulse (ns) |", "| --- | --- | --- | --- |"]
    pulse_lines += [f"| {record['point']} | {sized(pulse.CELL, record['sizes'])} | {rounded(record['ff']['worst'])} "
                    f"| {pulse_text(record)} |" for record in sorted(pulses, key=lambda record: record["ff"]["worst"])]

    sweeps = []
    for cell in cells:
        records = by_cell[cell]
        if cell == INVERTER:
            sweeps += section(f"{cell}", cell, records, choices[cell])
            continue
        first = first_stage(cell)
        for stage, title in ((first, f"{first} stage"), ("output", "output stage"),
                             ("other", f"best outputs at the other {first}s"),
                             ("before", "sizes before")):
            sweeps += section(f"{cell}, {title}", cell, [record for record in records if record["stage"] == stage],
                              choices[cell])

    departures = [departure(cell, by_cell[cell], choices[cell]) for cell in elements]
    mutex = MUTEX in cells
    core_labels = [f"For {MUTEX}, Li, Lf and Lb are the lengths of the NAND pair, the filter and the first "
                   "inverter of each grant buffer, and its core stage stands in for the stack stage.", ""] if mutex else []
    mutex_lengths = [f"The NAND, filter and buffer devices of {MUTEX} drive only gates inside the cell too, so the "
                     "same holds for them.", ""] if mutex else []
    return "\n".join([
        f"This file is generated by `{COMMAND} report` from build/sweep/results.json, which `{COMMAND}` writes.",
        "",
        "# Sizing of the cells for standby leakage",
        "",
        "The library exists to keep logic alive in standby on 3.3 V, so we size each cell for the least "
        "worst-state leakage at ff, 3.6 V and 125 C, the corner where leakage is worst. The output inverter of "
        "every C-element sits on diffusion strips of its own, so we size it apart from the stack. Each point is "
        "drawn with the cell generator, extracted with `signoff extract` and simulated in ngspice on the "
        "extracted netlist, in a folder of its own under build/sweep.",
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
        f"and 5 fF (x1), eight inputs and 10 fF for {BUFFER} (x2) | ss 3.0 V 125 C |",
        "| Write, pass or fail | the steps of benches/write.py | ss 3.0 V at 125 C and at -40 C |",
        "| RN min_pulse_width, over the states with Q = 1 | the characteriser's bisection, as for Liberty "
        f"| ss 3.0 V 125 C, {grid['pulse_load'] * 1e3:g} fF |",
        "| Area | sites of the drawn cell, 0.48 um each | |",
        "",
        f"The inverter is swept first. Each inverter point drives four copies of itself, and every other cell "
        f"then drives the chosen inverter, {results['inverter']}. A run of some cells takes this choice from the "
        "kept records of the inverter and does not sweep it again. The write at 125 C is the drive run itself, "
        "since both are the same deck. The RN pulse is measured on every qualifying point of ocx_c2r_x1.",
        "",
        *unswept,
        "## References and site limit",
        "",
        f"A point may be at most {grid['growth']} sites wider than its cell's reference, the same cell drawn by the "
        "generator with every device at the least length and width and the output on its own strips. A point "
        "over the limit is refused from its site count before it is extracted.",
        "",
        *references,
        "",
        "## Grid",
        "",
        "Ls is the length of the input and feedback devices, Lr of the reset pair, Le of the enable inverter of "
        f"{GATED}, Lo of the output stage, Wn "
        "and Wp the stack's strip widths and Won and Wop the output stage's, all in um. The C-elements are "
        "swept in three stages. The stack stage sweeps the stack at one output size. We rank its points that "
        "failed nothing but drive by worst-state leakage at ff, and keep the best "
        f"{grid['kept_stacks']} stacks and the best stack whose lengths are all at most {NEAR_MINIMUM:.2f} um. "
        "The output "
        "stage sweeps the output grid at the best stack, and the last stage puts the "
        f"{grid['kept_outputs']} best outputs found there on the other kept stacks. The enable inverter of {GATED} "
        "drives only gates of the stack, so the stack stage sweeps its length with the stack's, and the later "
        "stages keep it with the stack.",
        "",
        *core_labels,
        "| Cell | Stage | Sizes (um) | Points |",
        "| --- | --- | --- | --- |",
        *grid_rows(results),
        "",
        "The sizes before the study are measured as a point of their own, the release 1 choice with its output "
        "strips at the stack's widths for ocx_c2_x1 and ocx_c2r_x1, and the sizes that ocx_c3_x1, ocx_c2t_x1 and "
        "ocx_gc2_x1 were first drawn with.",
        "",
        "A point qualifies when its slowest rise and fall are at most 1.0 ns at its drive, both writes pass "
        "(storing cells), and it is within its site limit. Among the qualifying points of a cell we choose the "
        f"least worst-state leakage at ff, and break ties within {TIE * 100:g} % by the worst-state leakage at tt, "
        "then by area and then by name. Leakage figures this close differ by far less than they move with gmin, "
        "which is under 2 % (benches/leakage.py). A point that fails in a tool or gives an unreadable result is "
        "recorded as failed with the "
        "reason and never qualifies.",
        "",
        "## Choice",
        "",
        "The before rows hold the sizes before the study, and the after rows the chosen points. Every cell drives "
        f"the chosen inverter in both, at drive x1 except {BUFFER} at x2.",
        "",
        "| Cell | Study | Sizes (um) | Sites | ff worst (pW) | tt worst (pW) | Rise at ss (ns) | Fall at ss (ns) "
        "| RN pulse at ss (ns) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *summary,
        "",
        *itertools.chain.from_iterable((text, "") for text in unqualified + missing),
        "The chosen sizes, in the form of ocelx/sizes.toml:",
        "",
        "```toml",
        *chosen_toml,
        "```",
        "",
        "## Leakage of the storing cells",
        "",
        "Worst-state leakage at ff 3.6 V 125 C, before and after the study.",
        "",
        *storing,
        "",
        goal,
        "",
        "## Lengths beyond the specification",
        "",
        "The specification describes the devices as having L near 0.45 um. The output stages stay within 0.45 to "
        f"0.60 um. Stack, feedback, reset and enable inverter devices longer than the output's depart from that "
        "wording on purpose, for leakage, because they drive only gates inside the cell. We compare each chosen "
        f"point with the best qualifying point of the same cell whose lengths are all at most {NEAR_MINIMUM:.2f} um.",
        "",
        *mutex_lengths,
        *itertools.chain.from_iterable((text, "") for text in departures),
        "## RN pulse width",
        "",
        f"RN min_pulse_width of every qualifying point of {pulse.CELL}, at ss into {grid['pulse_load'] * 1e3:g} fF, "
        "by least leakage first.",
        "",
        *pulse_lines,
        "",
        *mutex_text(results, by_cell.get(MUTEX, []), choices.get(MUTEX)),
        "## Not tried",
        "",
        *not_tried(results),
        "",
        "## Points",
        "",
        *sweeps,
        "## Run",
        "",
        *runs_text(results["runs"]),
        f"`{COMMAND} report` wrote this file.",
        "",
    ])


def runs_text(runs):
    """Each run that the records come from, and the cells whose records a later run replaced."""
    lines = []
    for index, run in enumerate(runs):
        later = {cell for other in runs[index + 1:] for cell in other["cells"]}
        replaced = [cell for cell in run["cells"] if cell in later]
        text = (f"`{run['command']}` swept {series(run['cells'])}. It drew {run['points']} points and measured "
                f"{run['measured']} of them in {run['seconds']:.0f} s on {run['cores']} cores.")
        if replaced:
            text += f" A later run replaced its records of {series(replaced)}."
        lines += [text, ""]
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sizing sweep, or its report from the last sweep.")
    parser.add_argument("action", nargs="?", choices=["report"], help="write doc/reports/sizing.md")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="processes in the pool, by default one a core")
    parser.add_argument("--cells", nargs="+", choices=SWEPT, metavar="CELL",
                        help="sweep these cells only and keep the other cells' records of the last sweep")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    cells = [cell for cell in SWEPT if cell in (options.cells or SWEPT)]
    if INVERTER in cells and len(cells) < len(SWEPT):
        parser.error(f"{INVERTER} loads every other cell, so it is swept only with every cell")
    try:
        if options.action == "report":
            REPORT.parent.mkdir(parents=True, exist_ok=True)
            REPORT.write_text(report(loaded(RESULTS)))
            print(f"wrote {REPORT.relative_to(ROOT)}")
            return 0
        kept = kept_for(cells, RESULTS) if len(cells) < len(SWEPT) else None
        fresh = sweep(options.jobs, cells, kept)
    except SweepError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    results = merged(kept, fresh) if kept else fresh
    FOLDER.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    failed = [record for record in fresh["points"] if record["status"] == "failed" or record.get("pulse_error")]
    for record in failed:
        print(f"{record['cell']} {record['point']}: failed, {record.get('reason') or record.get('pulse_error')}")
    run = fresh["runs"][0]
    print(f"wrote {RESULTS.relative_to(ROOT)}: {run['points']} points of {', '.join(cells)} in {run['seconds']:.0f} s, "
          f"{len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
