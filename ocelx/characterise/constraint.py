"""Constraints against a falling related pin, by bisection inside one ngspice process per table.

Recovery and removal: RN is held low with both inputs high, so Q = 0. RN is then released and
the related input falls, with the time between their 50 % crossings as the unknown. Released well
before the fall, Q rises and stays high. Released well after it, Q stays low. Recovery is the least
lead of RN over the fall for which Q ends above 90 % of VDD, and removal the least lag for which Q
never passes 10 %.

Setup and hold: the enable is high with the data pin at its old level and the other inputs at the
new one, so the data edge alone decides Q. The enable then falls, with the time between the 50 %
crossings of the data and the enable as the unknown. Setup is the least lead of the data for which
Q is captured, ending within 10 % of VDD of the new level, and hold the least lag for which Q never
moves more than 10 % of VDD from the old level. Each edge of the data has its own table. Setup,
recovery and removal are taken at the middle table load and hold at the least.

The set-up edges run first alone, and the searched edges start once those have settled
and the cell has rested as long as before a measured edge of a table.
"""

from pathlib import Path

from ocelx.characterise import bisect, settle, spice
from ocelx.characterise.arcs import CELLS
from ocelx.characterise.table import (FIRST, LOADS, MARGIN, MAX_STEP, RAMP, SETUP_SLEW, TAIL, response, rest, trimmed,
                                      window)

SLEWS = (0.1, 0.4, 1.6)
LOAD = 0.008

# Hold is taken at the least table load, where Q follows a glitch on x furthest
HOLD_LOAD = LOADS[0]
BOUNDS = (-2e-9, 2e-9)

# Setup of a falling data edge passes 2 ns at ss with the slowest edges
LATCH_BOUNDS = (-4e-9, 4e-9)

# A search next to one earlier answer starts 62.5 ps either side of it. One with three earlier
# answers starts 7.8 ps either side of the plane through them, which is usually that close, and
# widens where it is not. Both half widths are whole multiples of the resolution.
NEAR = 64 * bisect.RESOLUTION
PLANE = 8 * bisect.RESOLUTION

# Vectors of the trial's own timing, made before the first transient
TIMING = [f"let {name} = 0" for name in ("lead", "edge", "later", "stop", "judge")]
SETUP_RAMP = RAMP * SETUP_SLEW * 1e-9


def searches(slews=SLEWS):
    return [f"p{i}_{j}" for i in range(len(slews)) for j in range(len(slews))]


def load_of(constraint):
    return HOLD_LOAD if constraint.kind == "hold" else LOAD


def latest_start(load):
    """Latest time at which the set-up edges count as settled."""
    return FIRST + SETUP_RAMP + window(SETUP_SLEW, load)


def circuit(cell, constraint, edge, corner, netlist, load):
    """The cell, its load and its sources, the pin moving lead before the related pin at fall."""
    description = CELLS[cell]
    output = description.outputs[0].lower()
    latch = constraint.kind in ("setup", "hold")
    old, new = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    sense = "rising" if edge == "rise" else "falling"
    lines = [f"* {cell} {constraint.kind} of {constraint.pin} {sense} against falling {constraint.related} "
             f"at {corner.name}", spice.header(corner, netlists=[netlist])]
    lines.append(f".param vdd={corner.vdd} cload={load * 1e-12:.6g} rpin=0.1n rrelated=0.1n lead=0 fall=10n")
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for name in description.inputs:
        if name == constraint.pin:
            wave = f"0 {old} {{fall - lead - rpin/2}} {old} {{fall - lead + rpin/2}} {new}"
        elif name == constraint.related and latch:
            wave = "0 {vdd} {fall - rrelated/2} {vdd} {fall + rrelated/2} 0"
        elif name == constraint.related:
            wave = f"0 0 {FIRST:.10g} 0 {FIRST + SETUP_RAMP:.10g} {{vdd}} {{fall - rrelated/2}} {{vdd}} {{fall + rrelated/2}} 0"
        elif latch:
            wave = f"0 {old} {FIRST:.10g} {old} {FIRST + SETUP_RAMP:.10g} {new}"
        else:
            wave = "0 {vdd}" if constraint.hold[name] else "0 0"
        lines.append(f"V{name} {name.lower()} 0 PWL({wave})")
    lines.append(f"X1 {' '.join(port.lower() for port in spice.ports(netlist, cell))} {cell}")
    lines.append(f"CL {output} 0 {{cload}}")
    return lines


def set_up(cell, constraint, edge, corner, netlist, folder, load=None):
    """Time after which the pin and the related pin may move, from a transient of the set-up edges alone."""
    load = load_of(constraint) if load is None else load
    description = CELLS[cell]
    output = description.outputs[0].lower()
    moving = [name for name in description.inputs if name != constraint.pin
              and (name == constraint.related) != (constraint.kind in ("setup", "hold"))]
    latest = latest_start(load)
    vectors = " ".join([f"v({output})", "i(vdd)"] + [f"i(v{name.lower()})" for name in moving])
    lines = circuit(cell, constraint, edge, corner, netlist, load)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "alterparam fall = 1",
              "reset", f"tran 10p {latest + TAIL:.10g} 0 {MAX_STEP:.3g}", f"wrdata set_up.txt {vectors}",
              ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "set_up")
    waveforms = settle.Waveforms(spice.read_columns(Path(folder) / "set_up.txt"))
    level = round(waveforms.columns[f"v({output})"][-1] / corner.vdd) * corner.vdd
    currents = {name: FIRST for name in ["i(vdd)"] + [f"i(v{name.lower()})" for name in moving]}
    found = settle.settled_at(waveforms, FIRST, latest, FIRST + SETUP_RAMP, {f"v({output})": level}, currents,
                              corner.vdd)
    if found is None:
        raise spice.SpiceError(f"{cell} {constraint.name} {edge} at {corner.name}: the set-up edges have not "
                               f"settled by {latest:.4g} s")
    return FIRST + trimmed(found - FIRST + MARGIN + rest(corner), latest - FIRST)


def grid(lines, slews, bounds, trial, wide=False):
    """One search per pair of constrained and related slews, trial(value, pin slew, related slew).

    A search in the first row or column starts about the answer before it in that row or column,
    and any other about the plane through its neighbours above, to the left and diagonally. Each
    answer is kept in a vector of its own. Wide searches all start from the bounds.
    """
    lines = lines + [f"let answer{i}{j} = 0" for i in range(len(slews)) for j in range(len(slews))]
    for i, pin_slew in enumerate(slews):
        for j, related_slew in enumerate(slews):
            near = None
            if i and j:
                near = (f"(answer{i - 1}{j} + answer{i}{j - 1} - answer{i - 1}{j - 1})", PLANE)
            elif i or j:
                near = (f"answer{i - 1}{j}" if i else f"answer{i}{j - 1}", NEAR)
            lines += [f"alterparam rpin={RAMP * pin_slew * 1e-9:.10g}",
                      f"alterparam rrelated={RAMP * related_slew * 1e-9:.10g}"]
            lines += bisect.search(f"p{i}_{j}", bounds, lambda value: trial(value, pin_slew, related_slew),
                                   None if wide else near)
            lines.append(f"let answer{i}{j} = high")
    return lines


def trial_lines(sign, start, load, judge, output, wide=False):
    """trial(value, pin slew, related slew) for a deck whose pin moves lead before the related pin.

    The lead is the value, or minus it where sign is -1. Both edges start at least half their ramp
    after start. The transient stops the response time after the later edge, and where the output
    is still between 10 and 90 % of VDD there it runs again to the ceiling window of the slower
    edge. A wide trial waits the window of the slowest slew and 1 ns more.
    """
    def trial(value, pin_slew, related_slew):
        longest = window(max(SLEWS), load) + 1e-9 if wide else window(max(pin_slew, related_slew), load) + TAIL
        first = longest if wide else min(response(load) + TAIL, longest)
        half_pin, half_related = RAMP * pin_slew * 1e-9 / 2, RAMP * related_slew * 1e-9 / 2
        lines = [f"let lead = {sign} * ({value})", f"let edge = {start + half_related:.10g}",
                 f"if {start + half_pin:.10g} + lead gt edge", f"let edge = {start + half_pin:.10g} + lead", "end",
                 f"let later = edge + {half_related:.10g}",
                 f"if edge - lead + {half_pin:.10g} gt later", f"let later = edge - lead + {half_pin:.10g}", "end",
                 f"let stop = later + {first:.10g}", "let judge = stop - 1e-10"]
        lines += ["alterparam lead = $&lead", "alterparam fall = $&edge", "reset", f"tran 10p $&stop 0 {MAX_STEP:.3g}"]
        if first < longest:
            lines += [f"meas tran qlast find v({output}) at=$&judge", "if (qlast gt 0.1 * swing) and (qlast lt 0.9 * swing)",
                      f"let stop = later + {longest:.10g}", "let judge = stop - 1e-10", "reset",
                      f"tran 10p $&stop 0 {MAX_STEP:.3g}", "end"]
        return lines + judge
    return trial


def deck(cell, constraint, corner, netlist, slews=SLEWS, edge="rise", start=None, wide=False):
    """Every search of one edge of the pin, its edges moving after start (the ceiling by default)."""
    if constraint.kind not in ("recovery", "removal", "setup", "hold"):
        raise ValueError(f"{cell}: no search for {constraint.kind}")
    if constraint.kind in ("recovery", "removal") and edge != "rise":
        raise ValueError(f"{cell}: {constraint.kind} is taken on the rising edge of {constraint.pin} alone")
    load = load_of(constraint)
    start = latest_start(load) if start is None else start
    output = CELLS[cell].outputs[0].lower()
    rising = edge == "rise"
    lines = circuit(cell, constraint, edge, corner, netlist, load)
    lines += [".control", "set num_threads=1", f"let swing = {corner.vdd}", *bisect.SETUP, *TIMING]

    # The pin leads for setup and recovery by the value, and trails for hold and removal
    if constraint.kind == "recovery":
        sign, judge = 1, [f"meas tran qend find v({output}) at=$&judge", "let works = qend gt 0.9 * swing"]
    elif constraint.kind == "removal":
        sign, judge = -1, [f"meas tran qmax max v({output}) from={start:.10g} to=$&judge",
                           "let works = qmax lt 0.1 * swing"]
    elif constraint.kind == "setup":
        sign, judge = 1, [f"meas tran qend find v({output}) at=$&judge",
                          f"let works = qend {'gt 0.9' if rising else 'lt 0.1'} * swing"]
    else:
        sign, judge = -1, [f"meas tran qedge {'max' if rising else 'min'} v({output}) from={start:.10g} to=$&judge",
                           f"let works = qedge {'lt 0.1' if rising else 'gt 0.9'} * swing"]
    bounds = LATCH_BOUNDS if constraint.kind in ("setup", "hold") else BOUNDS
    lines = grid(lines, slews, bounds, trial_lines(sign, start, load, judge, output, wide), wide)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise(cell, index, corner_name, folder, slews=SLEWS, wide=False):
    """Every search of one constraint. Wide searches, the slower reference, start at the ceiling."""
    corner = spice.corners()[corner_name]
    constraint = CELLS[cell].constraints[index]
    netlist = spice.extracted(cell)
    values = {}
    for edge in constraint.edges:
        run = Path(folder) / edge
        result_file = run / "result.txt"
        if result_file.exists():
            result_file.unlink()
        start = None if wide else set_up(cell, constraint, edge, corner, netlist, run / "set_up")
        spice.run(deck(cell, constraint, corner, netlist, slews, edge, start, wide), run, "constraint")
        if not result_file.is_file():
            raise spice.SpiceError(f"{result_file}: the bisection wrote nothing")
        found = bisect.boundaries(result_file.read_text(), searches(slews), f"{cell} {constraint.name} {edge}")
        values[edge] = {name: value * 1e9 for name, value in found.items()}
    return {
        "cell": cell, "kind": constraint.kind, "pin": constraint.pin, "related": constraint.related,
        "corner": corner_name, "slews": list(slews), "load": load_of(constraint), "values": values,
    }
