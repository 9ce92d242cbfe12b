"""Least width of an RN pulse that resets ocx_c2r_x1 from each state with Q = 1, by bisection.

The cell is brought to Q = 1, the inputs are set to the state, and RN is pulsed low. A pulse
works when Q passes 10 % of VDD and then settles where the function says: at 0 when A and B
differ, and back at 1 when both are high, because RN released with A = B = 1 fires Q again.
The width runs between the 50 % crossings of RN, and every state and load is one search.
"""

from pathlib import Path

from ocelx.characterise import bisect, measure, spice
from ocelx.characterise.table import LOADS, MAX_STEP, OFFSET, RAMP, SETUP_SLEW, finish, window

CELL = "ocx_c2r_x1"
STATES = ({"A": 1, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 1})
PULSE_LOADS = (LOADS[0], LOADS[-1])
SLEW = 0.1
ITERATIONS = 12
BRACKET = (0.15e-9 + OFFSET, 5e-9 + OFFSET)


def label(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def search_name(state, index):
    return f"a{state['A']}b{state['B']}_load{index}"


def timing(loads=PULSE_LOADS):
    """Start of the pulse and stop of the transient."""
    settle = window(SLEW, max(loads))
    state_time = round(1e-9 + settle, 12) + OFFSET
    start = round(state_time + settle, 12) + OFFSET
    return state_time, start, finish(start + BRACKET[1] + settle)


def circuit(corner, netlist, loads=PULSE_LOADS):
    """The cell with its sources and load, with the state, load and width as parameters."""
    ramp = RAMP * SLEW * 1e-9
    setup = RAMP * SETUP_SLEW * 1e-9
    state_time, start, _ = timing(loads)
    lines = [f"* {CELL} RN pulse width at {corner.name}", spice.header(corner, netlists=[netlist])]
    lines.append(f".param vdd={corner.vdd} cload=1f level_a=0 level_b=0 width=1n")
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for pin in ("A", "B"):
        lines.append(f"V{pin} {pin.lower()} 0 PWL(0 0 1n 0 {1e-9 + setup:.10g} {{vdd}} {state_time:.10g} {{vdd}}"
                     f" {state_time + setup:.10g} {{level_{pin.lower()}}})")
    lines.append(f"VRN rn 0 PWL(0 {{vdd}} {start - ramp / 2:.10g} {{vdd}} {start + ramp / 2:.10g} 0"
                 f" {{{start - ramp / 2:.10g} + width}} 0 {{{start + ramp / 2:.10g} + width}} {{vdd}})")
    lines.append(f"X1 {' '.join(port.lower() for port in spice.ports(netlist, CELL))} {CELL}")
    lines.append("CL q 0 {cload}")
    lines += [".control", "set num_threads=1", f"let swing = {corner.vdd}", "let expected = 0", *bisect.SETUP]
    return lines


def trial(corner, loads=PULSE_LOADS):
    """Lines that simulate one width and set works."""
    _, start, stop = timing(loads)
    judge = [f"meas tran qmin min v(q) from={start:.10g} to={stop - 1e-10:.10g}",
             f"meas tran qend find v(q) at={stop - 1e-10:.10g}",
             "let works = (qmin lt 0.1 * swing) * ((qend gt 0.9 * swing) * expected"
             " + (qend lt 0.1 * swing) * (1 - expected))"]
    return lambda value: [f"alterparam width = {value}", "reset", f"tran 10p {stop:.10g} 0 {MAX_STEP:.3g}", *judge]


def set_case(corner, state, load):
    return [f"alterparam level_a={corner.vdd * state['A']}", f"alterparam level_b={corner.vdd * state['B']}",
            f"alterparam cload={load * 1e-12:.6g}", f"let expected = {state['A'] * state['B']}"]


def deck(corner, netlist, loads=PULSE_LOADS, iterations=ITERATIONS):
    lines = circuit(corner, netlist, loads)
    for state in STATES:
        for index, load in enumerate(loads):
            lines += set_case(corner, state, load)
            lines += bisect.search(search_name(state, index), BRACKET, iterations, trial(corner, loads))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def widest(widths):
    """The pulse width that works in every state: the greatest of them."""
    return measure.worst(widths)


def characterise(corner_name, folder, loads=PULSE_LOADS):
    corner = spice.corners()[corner_name]
    folder = Path(folder)
    result_file = folder / "result.txt"
    if result_file.exists():
        result_file.unlink()
    spice.run(deck(corner, spice.extracted(CELL), loads), folder, "pulse")
    if not result_file.is_file():
        raise spice.SpiceError(f"{result_file}: the bisection wrote nothing")
    names = [search_name(state, index) for state in STATES for index in range(len(loads))]
    found = bisect.boundaries(result_file.read_text(), names, f"{CELL} RN pulse")
    widths = {label(state): [found[search_name(state, index)] * 1e9 for index in range(len(loads))]
              for state in STATES}
    return {
        "cell": CELL, "pin": "RN", "corner": corner_name, "loads": list(loads), "widths": widths,
        "min_pulse_width_low": widest(values[-1] for values in widths.values()),
    }
