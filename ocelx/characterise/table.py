"""Delay, slew, energy and pin capacitance tables.

A table runs one slew row at a time, each edge in a window that ends a margin after the edge has
settled. The first row's windows come from a survey at a coarse step with every window at the
ceiling, and each later row's from where its edges settled in the row before, lengthened by the
longer ramp of its measured edges. A point with an edge that has not settled at the end of its
window runs again, first with that edge at the ceiling and then with every edge there, and one
that has not settled even there is an error.
"""

import json
import math
from pathlib import Path

from ocelx.characterise import measure, settle, spice
from ocelx.characterise.arcs import CELLS

# Grid in ns and pF, the middle point is (0.4 ns, 0.008 pF)
SLEWS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2)
LOADS = (0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064)
SETUP_SLEW = 0.1
SETTLE_TOLERANCE = 0.05

# A 10 to 90 % time read from a few samples of an edge comes out long, by 8 % with four, so every
# measured output edge must span STEPS_PER_EDGE maximum steps in whole picoseconds. A point runs
# at MAX_STEP or at the step that the fastest edge at its load in the row before needs, and again
# at a finer step, up to STEP_ATTEMPTS times, while its own fastest edge needs one.
MAX_STEP = 20e-12
STEPS_PER_EDGE = 10
STEP_ATTEMPTS = 3

# The survey runs at a coarse step, and a window ends a margin after its edge settled, which also
# covers what the survey misses of that time
SURVEY_STEP = 200e-12
MARGIN = 0.2e-9
TAIL = 0.1e-9

# Before a measured edge the cell rests this much longer than it takes to settle, because an
# internal node such as the keeper input of ocx_c3_x1 relaxes for a while after the outputs have
# settled, and the next delay moves with it. The same nodes relax faster at tt.
REST = {"tt": 1.25e-9, "ss": 2e-9}

# A search's trial is first judged this long after its last edge, and 0.1 ns per fF of load more,
# and again at the ceiling where the output is still between 10 and 90 % of VDD
RESPONSE = 2e-9
RESPONSE_PER_LOAD = 0.1e-9

# ngspice 45 aborts with "Timestep too small" when the time from one breakpoint to the next is a
# whole number of maximum steps, so every window is this much longer than a whole picosecond.
OFFSET = 0.37e-12

# A transient starts from its operating point, so the first edge need not wait long for it
FIRST = 0.1e-9
FIRST_EDGE = FIRST + OFFSET

# Full ramp of a straight edge whose 10 to 90 % time is the slew
RAMP = 1 / 0.8


def window(slew, load):
    """Ceiling of the time from one edge to the next, long enough for the slowest output at the largest load."""
    span = 3e-9 + 2 * RAMP * slew * 1e-9 + 0.2e-9 * load * 1e3
    return round(span, 12) + OFFSET


def ceiling(sequence, slew, load):
    """Longest window of an edge of the sequence at one point."""
    return max(window(slew, load), sequence.least + OFFSET)


def trimmed(span, longest):
    """A window of at least span, in whole picoseconds and the offset, and at most the ceiling."""
    return min(math.ceil(round(span * 1e12, 6)) * 1e-12 + OFFSET, longest)


def rest(corner):
    """Time that the cell rests before a measured edge at a corner."""
    if corner.name not in REST:
        raise spice.SpiceError(f"no rest time before a measured edge at corner {corner.name}")
    return REST[corner.name]


def response(load):
    """Time after the last edge of a search's trial at which it is first judged."""
    return RESPONSE + RESPONSE_PER_LOAD * load * 1e3


def step_for(entries):
    """Largest maximum step, in whole picoseconds up to MAX_STEP, that puts STEPS_PER_EDGE steps on
    every measured output edge of a point."""
    step = MAX_STEP
    for entry in entries:
        if entry.get("output"):
            whole = math.floor(round(entry["transition"] * 1e3 / STEPS_PER_EDGE, 6))
            if whole < 1:
                raise measure.MeasureError(f"{entry['to']} {entry['output']} from {entry['pin']} takes "
                                           f"{entry['transition'] * 1e3:.3g} ps, under {STEPS_PER_EDGE} ps")
            step = min(step, whole * 1e-12)
    return step


def finish(time):
    """Stop time of a transient, a little after the last window."""
    return time + TAIL


def schedule(sequence, slew, load, windows=None):
    """Edge start times and ramps of one point, and the end of the last window.

    windows gives each edge's window, and without it every edge has the ceiling.
    """
    windows = windows or [ceiling(sequence, slew, load)] * len(sequence.edges)
    if len(windows) != len(sequence.edges):
        raise ValueError(f"{len(windows)} windows for {len(sequence.edges)} edges")
    edges, time = [], FIRST_EDGE
    for span, edge in zip(windows, sequence.edges):
        edges.append((time, RAMP * (slew if edge.measured else SETUP_SLEW) * 1e-9, edge))
        time += span
    return edges, time


def steps(cell, table):
    """Each edge of a table's sequence with the input levels and the state before and after it."""
    description = CELLS[cell]
    sequence = description.tables[table]
    levels = dict(sequence.start)
    state = description.output(levels, description.states()[0])
    for index, edge in enumerate(sequence.edges):
        before, old = state, dict(levels)
        levels[edge.pin] = edge.level
        state = description.output(levels, state)
        if state is None:
            raise measure.MeasureError(f"{cell} {table}: edge {index} on {edge.pin} leaves the state unknown")
        yield index, edge, old, before, state


def settling(cell, table, corner, slew, load, columns, windows=None):
    """Per edge, where it settled in its window (None if it did not) and whether it holds at the end."""
    description = CELLS[cell]
    vdd = corner.vdd
    edges, stop = schedule(description.tables[table], slew, load, windows)
    waveforms = settle.Waveforms(columns)
    found = []
    for index, edge, _, _, state in steps(cell, table):
        start, ramp, _ = edges[index]
        end = edges[index + 1][0] if index + 1 < len(edges) else stop
        finals = {f"v({output.lower()})": level * vdd for output, level in description.levels(state).items()}
        # A measured edge waits for the supply against its own peak and the one before, and any
        # other edge against every peak so far, because its energy is not kept
        previous = edges[index - 1][0] if index and edge.measured else edges[0][0]
        currents = {"i(vdd)": previous, f"i(v{edge.pin.lower()})": start}
        found.append((settle.settled_at(waveforms, start, end, start + ramp, finals, currents, vdd),
                      settle.holds_at(waveforms, start, end, start + ramp, finals, currents, vdd)))
    return edges, found


def windows_after(cell, table, corner, slew, load, offsets, earlier=None):
    """Each edge's window at one point, from the times after their start at which its edges settled.

    offsets come from a run at the slew earlier, or from a survey at this slew, and an edge
    that did not settle there (None) takes the ceiling.
    """
    sequence = CELLS[cell].tables[table]
    longest = ceiling(sequence, slew, load)
    earlier = slew if earlier is None else earlier
    windows = []
    for index, (edge, offset) in enumerate(zip(sequence.edges, offsets)):
        longer = RAMP * (slew - earlier) * 1e-9 if edge.measured else 0.0
        before_measured = index + 1 < len(sequence.edges) and sequence.edges[index + 1].measured
        wait = offset + longer + MARGIN + (rest(corner) if before_measured else 0.0) if offset is not None else longest
        windows.append(trimmed(wait, longest))
    return windows


def offsets(cell, table, corner, slew, load, columns, windows=None):
    """Time from each edge's start to where it settled, None where it did not."""
    edges, found = settling(cell, table, corner, slew, load, columns, windows)
    return [None if at is None else at - start for (start, _, _), (at, _) in zip(edges, found)]


def deck(cell, table, corner, points, netlist, max_step=MAX_STEP, windows=None):
    """Deck of the given points. max_step is one step or a step by point, and windows maps a point to
    its edges' windows, the ceiling by default."""
    windows = windows or {}
    description = CELLS[cell]
    sequence = description.tables[table]
    lines = [f"* {cell} table {table} at {corner.name}", spice.header(corner, netlists=[netlist])]
    lines.append(f".param vdd={corner.vdd} cload=1f")
    parameters = []
    for index in range(len(sequence.edges)):
        parameters += [f"t{index}=1n", f"r{index}=0.1n"]
    lines.append(".param " + " ".join(parameters))
    lines.append("VDD vdd 0 {vdd}")
    lines.append("VSS vss 0 0")
    for pin in description.inputs:
        level = "{vdd}" if sequence.start[pin] else "0"
        wave = f"0 {level}"
        for index, edge in enumerate(sequence.edges):
            if edge.pin != pin:
                continue
            before = "0" if edge.level else "{vdd}"
            after = "{vdd}" if edge.level else "0"
            wave += f" {{t{index}}} {before} {{t{index}+r{index}}} {after}"
        lines.append(f"V{pin} {pin.lower()} 0 PWL({wave})")
    lines.append(f"X1 {' '.join(port.lower() for port in spice.ports(netlist, cell))} {cell}")
    lines += [f"CL_{output.lower()} {output.lower()} 0 {{cload}}" for output in description.outputs]
    vectors = " ".join([f"v({pin.lower()})" for pin in description.inputs]
                       + [f"v({output.lower()})" for output in description.outputs] + ["i(vdd)"]
                       + [f"i(v{pin.lower()})" for pin in description.inputs])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, (slew, load) in points.items():
        edges, stop = schedule(sequence, slew, load, windows.get(name))
        lines.append(f"alterparam cload={load * 1e-12:.6g}")
        for index, (start, ramp, _) in enumerate(edges):
            lines.append(f"alterparam t{index}={start:.15g}")
            lines.append(f"alterparam r{index}={ramp:.15g}")
        step = max_step[name] if isinstance(max_step, dict) else max_step
        lines += ["reset", f"tran 10p {finish(stop):.15g} 0 {step:.3g}", f"wrdata {name}.txt {vectors}",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_names(slews=SLEWS, loads=LOADS):
    return {f"p{i}_{j}": (slew, load) for i, slew in enumerate(slews) for j, load in enumerate(loads)}


def measure_point(cell, table, corner, slew, load, columns, windows=None):
    """Every measured edge of one point, with the outputs checked after each window.

    An edge that moves several outputs gives an entry for each. Their supply energy is shared, so
    an output that this input edge also moves alone elsewhere in the sequence is given that
    edge's internal energy, and the first output left, in the cell's order, takes the rest.
    """
    description = CELLS[cell]
    sequence = description.tables[table]
    vdd = corner.vdd
    times = columns["time"]
    edges, stop = schedule(sequence, slew, load, windows)
    found, alone, shared = [], [], []
    for index, edge, levels, before, state in steps(cell, table):
        start, ramp, _ = edges[index]
        end = edges[index + 1][0] if index + 1 < len(edges) else stop
        side = {pin: level for pin, level in levels.items() if pin != edge.pin}
        old, new = description.levels(before), description.levels(state)
        for output, level in new.items():
            measure.settled(times, columns[f"v({output.lower()})"], end, level * vdd, SETTLE_TOLERANCE * vdd)
        if not edge.measured:
            continue
        rising_in = bool(edge.level)
        charge = -measure.integral(times, columns[f"i(v{edge.pin.lower()})"], start, end)
        context = {**side, **description.state_levels(before)}
        if edge.quiet:
            if state != before:
                raise measure.MeasureError(f"{cell} {table}: quiet edge {index} on {edge.pin} moves the output")
            found.append({"pin": edge.pin, "input": "rise" if rising_in else "fall", "output": None,
                          "side": context, "capacitance": abs(charge) / vdd * 1e12})
            continue
        moved = [output for output in new if new[output] != old[output]]
        if not moved:
            raise measure.MeasureError(f"{cell} {table}: edge {index} on {edge.pin} moves no output")
        source = columns[f"v({edge.pin.lower()})"]
        supply = [-current * vdd for current in columns["i(vdd)"]]
        energy = measure.integral(times, supply, start, end)

        # A load takes C VDD dV from the supply for the rise it made in this window, so the last
        # part of a rise that finishes after its own window is never counted as internal energy
        charged = sum(max(0.0, measure.value_at(times, columns[f"v({output.lower()})"], end)
                          - measure.value_at(times, columns[f"v({output.lower()})"], start)) for output in new)
        internal = energy - load * 1e-12 * vdd * charged
        entries = []
        for output in moved:
            rising_out = bool(new[output])
            waveform = columns[f"v({output.lower()})"]
            entries.append({
                "pin": edge.pin,
                "input": "rise" if rising_in else "fall",
                "output": "rise" if rising_out else "fall",
                "to": output,
                "side": context,
                "delay": measure.delay(times, source, waveform, vdd, rising_in, rising_out, start) * 1e9,
                "transition": measure.transition(times, waveform, vdd, rising_out, start) * 1e9,
                "energy": energy * 1e12,
                "internal": internal * 1e12,
                "capacitance": abs(charge) / vdd * 1e12,
            })
        found += entries
        if len(entries) > 1:
            shared.append(entries)
        else:
            alone += entries
    for entries in shared:
        share(entries, alone, f"{cell} {table}")
    return found


def share(entries, alone, label):
    """Split the internal energy of an edge that moves several outputs, as measure_point describes."""
    total = entries[0]["internal"]
    left = []
    for entry in entries:
        same = [other["internal"] for other in alone
                if all(other.get(key) == entry[key] for key in ("pin", "input", "to", "output"))]
        if same:
            entry["internal"] = max(same)
        else:
            left.append(entry)
    if not left:
        raise measure.MeasureError(f"{label}: every output of one {entries[0]['pin']} edge has energy "
                                   "of its own, where one takes the rest")

    # A latch controller moves two or three outputs on most edges, so one of them carries the whole
    for entry in left[1:]:
        entry["internal"] = 0.0
    left[0]["internal"] = total - sum(entry["internal"] for entry in entries if entry is not left[0])


def run_points(cell, table, corner, points, folder, max_step, windows=None):
    """Simulate the points in one ngspice process and read each one's waveforms."""
    folder = Path(folder)
    for stale in folder.glob("p*_*.txt"):
        stale.unlink()
    spice.run(deck(cell, table, corner, points, spice.extracted(cell), max_step, windows), folder, "table")
    return {name: spice.read_columns(folder / f"{name}.txt") for name in points}


def unsettled(cell, table, corner, slew, load, columns, windows=None):
    """Indices of the edges that have not settled at the end of their window."""
    _, found = settling(cell, table, corner, slew, load, columns, windows)
    return [index for index, (_, holds) in enumerate(found) if not holds]


def repaired(cell, table, corner, slew, load, columns, windows):
    """Windows for a second run of a late point: an edge that settled keeps the time it took, and one
    that did not takes the ceiling."""
    edges, found = settling(cell, table, corner, slew, load, columns, windows)
    taken = [at - start if holds else None for (start, _, _), (at, holds) in zip(edges, found)]
    return windows_after(cell, table, corner, slew, load, taken)


def measure_row(cell, table, corner, points, folder, max_step, windows):
    """Simulate one row and give its waveforms, the windows they had and the points that ran again.

    A point with an edge that has not settled runs again, first with repaired windows and then with
    every window at the ceiling.
    """
    measured = run_points(cell, table, corner, points, folder, max_step, windows)
    late = [name for name, (slew, load) in points.items()
            if unsettled(cell, table, corner, slew, load, measured[name], windows.get(name))]
    again = list(late)
    for attempt in ("repaired", "ceiling"):
        if not late or not windows:
            break
        if attempt == "repaired":
            windows = dict(windows)
            for name in late:
                windows[name] = repaired(cell, table, corner, *points[name], measured[name], windows[name])
        else:
            windows = {name: found for name, found in windows.items() if name not in late}
        measured.update(run_points(cell, table, corner, {name: points[name] for name in late}, Path(folder) / attempt,
                                   max_step, windows))
        late = [name for name in late if unsettled(cell, table, corner, *points[name], measured[name], windows.get(name))]
    edges = CELLS[cell].tables[table].edges
    for name in late:
        slew, load = points[name]
        for index in unsettled(cell, table, corner, slew, load, measured[name]):
            raise measure.MeasureError(f"{cell} table {table} at {corner.name}, point {name} ({slew} ns, {load} pF): "
                                       f"edge {index} on {edges[index].pin} has not settled by the ceiling")
    return measured, windows, again


def refine(cell, table, corner, row, folder, steps, windows, measured, found):
    """Run the points of a row again at a finer step while their fastest edges need one.

    steps, windows, measured and found are updated in place. Gives the points that ran again because
    they had not settled, and those that ran again at a finer step.
    """
    late, finer, attempt = [], [], 0
    while True:
        coarse = {name: step_for(found[name]) for name in row if step_for(found[name]) < steps[name]}
        if not coarse:
            return late, finer
        attempt += 1
        if attempt > STEP_ATTEMPTS:
            name = sorted(coarse)[0]
            raise measure.MeasureError(f"{cell} table {table} at {corner.name}, point {name}: its edges still need "
                                       f"a step under {steps[name] * 1e12:g} ps after {STEP_ATTEMPTS} attempts")
        finer += [name for name in coarse if name not in finer]
        steps.update(coarse)
        again = {name: row[name] for name in coarse}
        rerun, rewindows, unsettled = measure_row(cell, table, corner, again, Path(folder) / f"step{attempt}", steps,
                                                  {name: windows[name] for name in coarse if name in windows})
        late += [name for name in unsettled if name not in late]
        measured.update(rerun)
        windows.update(rewindows)
        for name, (slew, load) in again.items():
            found[name] = measure_point(cell, table, corner, slew, load, measured[name], windows.get(name))


def characterise(cell, table, corner_name, folder, points=None, max_step=None, settled=True):
    """Measure a table. Without settled windows every window is the ceiling, as a reference.

    Each point's maximum step follows its edges, as STEPS_PER_EDGE describes, and a given max_step
    holds at every point instead.
    """
    corner = spice.corners()[corner_name]
    points = points or point_names()
    folder = Path(folder)
    rows = {}
    for name, (slew, load) in points.items():
        rows.setdefault(slew, {})[name] = (slew, load)

    results, late, finer, before, needed = {}, [], [], {}, {}
    for number, slew in enumerate(sorted(rows)):
        row = rows[slew]
        windows = {}
        if settled and all(load in before for _, load in row.values()):
            windows = {name: windows_after(cell, table, corner, slew, load, before[load][1], before[load][0])
                       for name, (_, load) in row.items()}
        elif settled:
            seen = run_points(cell, table, corner, row, folder / f"row{number}" / "survey", SURVEY_STEP)
            windows = {name: windows_after(cell, table, corner, slew, load,
                                           offsets(cell, table, corner, slew, load, seen[name]))
                       for name, (_, load) in row.items()}
        steps = {name: max_step or needed.get(load, MAX_STEP) for name, (_, load) in row.items()}
        measured, windows, again = measure_row(cell, table, corner, row, folder / f"row{number}", steps, windows)
        late += again
        found = {name: measure_point(cell, table, corner, slew, load, measured[name], windows.get(name))
                 for name, (_, load) in row.items()}

        if not max_step:
            unsettled, ran = refine(cell, table, corner, row, folder / f"row{number}", steps, windows, measured, found)
            late += [name for name in unsettled if name not in late]
            finer += ran

        for name, (_, load) in row.items():
            before[load] = (slew, offsets(cell, table, corner, slew, load, measured[name], windows.get(name)))
            needed[load] = step_for(found[name])
            results[name] = {"slew": slew, "load": load, "step": steps[name], "edges": found[name]}
    return {"cell": cell, "table": table, "corner": corner_name, "points": results, "again": sorted(late),
            "finer": sorted(finer)}


def rows_of(text, slews=SLEWS, loads=LOADS):
    """The points of the slew rows in a part's name, such as rows4-6."""
    first, _, last = text.removeprefix("rows").partition("-")
    if not (first.isdigit() and last.isdigit() and int(first) <= int(last) < len(slews)):
        raise ValueError(f"{text}: not a range of slew rows")
    return {name: point for name, point in point_names(slews, loads).items()
            if int(first) <= slews.index(point[0]) <= int(last)}


def join(parts, points=None):
    """One table from the results of parts that each measured some of its rows."""
    points = points or point_names()
    joined = None
    for part in parts:
        if joined is None:
            joined = {key: part[key] for key in ("cell", "table", "corner")} | {"points": {}, "again": [], "finer": []}
        elif any(part[key] != joined[key] for key in ("cell", "table", "corner")):
            raise ValueError(f"parts of {joined['cell']} {joined['table']} at {joined['corner']} disagree")
        twice = sorted(set(part["points"]) & set(joined["points"]))
        if twice:
            raise ValueError(f"{joined['cell']} {joined['table']}: points {twice} measured twice")
        joined["points"].update(part["points"])
        joined["again"] += part["again"]
        joined["finer"] += part["finer"]
    if joined is None:
        raise ValueError("no parts to join")
    missing = sorted(set(points) - set(joined["points"]))
    if missing:
        raise ValueError(f"{joined['cell']} {joined['table']}: points {missing} not measured")
    joined["again"].sort()
    joined["finer"].sort()
    return joined


def write(result, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
