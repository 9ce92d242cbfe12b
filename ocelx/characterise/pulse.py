"""Least width of a pulse that writes a cell from every state where it must, by bisection.

The cell is first written to the state before the pulse, the inputs are set to the state, and
the pin is pulsed. A pulse works when Q completes the transition that the pulse drives and then
settles where the function says. RN of ocx_c2r_x1 is pulsed low from each state with Q = 1: Q must
pass 10 % of VDD and settle at 0 when A and B differ, and back at 1 when both are high, because RN
released with A = B = 1 fires Q again. E of ocx_gc2_x1 is pulsed high with A = B opposite to Q, and
Q must pass 90 % of the way to the new level and stay there. The width runs between the 50 %
crossings of the pin, and every state and load is one search.
"""

from dataclasses import dataclass
from pathlib import Path

from ocelx.characterise import bisect, measure, spice
from ocelx.characterise.table import LOADS, MAX_STEP, OFFSET, RAMP, SETUP_SLEW, finish, window


@dataclass(frozen=True)
class Case:
    state: dict          # A and B during the pulse
    start: dict          # A and B from the start, which with the pin's first level set Q
    write: dict          # A and B from 1 ns, which keep or change Q before the pulse
    target: int          # the level the pulse drives Q to
    expected: int        # the level Q settles at


@dataclass(frozen=True)
class Pulse:
    cell: str
    pin: str
    level: str           # high or low, the pulse's level
    first: int           # the pin's level until 1 ns, before it goes idle
    cases: tuple

    @property
    def idle(self):
        return 0 if self.level == "high" else 1


def reset_case(a, b):
    return Case({"A": a, "B": b}, {"A": 0, "B": 0}, {"A": 1, "B": 1}, 0, a * b)


def enable_case(level):
    other = 1 - level
    return Case({"A": level, "B": level}, {"A": other, "B": other}, {"A": other, "B": other}, level, level)


RESET = Pulse("ocx_c2r_x1", "RN", "low", 1, tuple(reset_case(a, b) for a, b in ((1, 0), (0, 1), (1, 1))))
ENABLE = Pulse("ocx_gc2_x1", "E", "high", 1, tuple(enable_case(level) for level in (1, 0)))
PULSES = {(spec.cell, spec.pin): spec for spec in (RESET, ENABLE)}

CELL = RESET.cell
STATES = tuple(case.state for case in RESET.cases)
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


def circuit(corner, netlist, loads=PULSE_LOADS, spec=RESET):
    """The cell with its sources and load, with the state, load and width as parameters."""
    ramp = RAMP * SLEW * 1e-9
    setup = RAMP * SETUP_SLEW * 1e-9
    state_time, start, _ = timing(loads)
    idle, active = ("{vdd}", "0") if spec.idle else ("0", "{vdd}")
    first = "{vdd}" if spec.first else "0"
    lines = [f"* {spec.cell} {spec.pin} pulse width at {corner.name}", spice.header(corner, netlists=[netlist])]
    lines.append(f".param vdd={corner.vdd} cload=1f start_a=0 start_b=0 write_a=0 write_b=0 level_a=0 level_b=0"
                 f" width=1n")
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for pin in ("a", "b"):
        lines.append(f"V{pin.upper()} {pin} 0 PWL(0 {{start_{pin}}} 1n {{start_{pin}}} {1e-9 + setup:.10g} {{write_{pin}}}"
                     f" {state_time:.10g} {{write_{pin}}} {state_time + setup:.10g} {{level_{pin}}})")
    lines.append(f"V{spec.pin} {spec.pin.lower()} 0 PWL(0 {first} 1n {first} {1e-9 + setup:.10g} {idle}"
                 f" {start - ramp / 2:.10g} {idle} {start + ramp / 2:.10g} {active}"
                 f" {{{start - ramp / 2:.10g} + width}} {active} {{{start + ramp / 2:.10g} + width}} {idle})")
    lines.append(f"X1 {' '.join(port.lower() for port in spice.ports(netlist, spec.cell))} {spec.cell}")
    lines.append("CL q 0 {cload}")
    lines += [".control", "set num_threads=1", f"let swing = {corner.vdd}", "let expected = 0", "let target = 0",
              *bisect.SETUP]
    return lines


def trial(corner, loads=PULSE_LOADS):
    """Lines that simulate one width and set works."""
    _, start, stop = timing(loads)
    judge = [f"meas tran qmin min v(q) from={start:.10g} to={stop - 1e-10:.10g}",
             f"meas tran qmax max v(q) from={start:.10g} to={stop - 1e-10:.10g}",
             f"meas tran qend find v(q) at={stop - 1e-10:.10g}",
             "let works = ((qmin lt 0.1 * swing) * (1 - target) + (qmax gt 0.9 * swing) * target)"
             " * ((qend gt 0.9 * swing) * expected + (qend lt 0.1 * swing) * (1 - expected))"]
    return lambda value: [f"alterparam width = {value}", "reset", f"tran 10p {stop:.10g} 0 {MAX_STEP:.3g}", *judge]


def set_case(corner, case, load):
    lines = []
    for pin in ("A", "B"):
        lines += [f"alterparam start_{pin.lower()}={corner.vdd * case.start[pin]}",
                  f"alterparam write_{pin.lower()}={corner.vdd * case.write[pin]}",
                  f"alterparam level_{pin.lower()}={corner.vdd * case.state[pin]}"]
    return lines + [f"alterparam cload={load * 1e-12:.6g}", f"let target = {case.target}",
                    f"let expected = {case.expected}"]


def deck(corner, netlist, loads=PULSE_LOADS, iterations=ITERATIONS, spec=RESET):
    lines = circuit(corner, netlist, loads, spec)
    for case in spec.cases:
        for index, load in enumerate(loads):
            lines += set_case(corner, case, load)
            lines += bisect.search(search_name(case.state, index), BRACKET, iterations, trial(corner, loads))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def widest(widths):
    """The pulse width that works in every state: the greatest of them."""
    return measure.worst(widths)


def characterise(corner_name, folder, loads=PULSE_LOADS, spec=RESET):
    corner = spice.corners()[corner_name]
    folder = Path(folder)
    result_file = folder / "result.txt"
    if result_file.exists():
        result_file.unlink()
    spice.run(deck(corner, spice.extracted(spec.cell), loads, spec=spec), folder, "pulse")
    if not result_file.is_file():
        raise spice.SpiceError(f"{result_file}: the bisection wrote nothing")
    names = [search_name(case.state, index) for case in spec.cases for index in range(len(loads))]
    found = bisect.boundaries(result_file.read_text(), names, f"{spec.cell} {spec.pin} pulse")
    widths = {label(case.state): [found[search_name(case.state, index)] * 1e9 for index in range(len(loads))]
              for case in spec.cases}
    return {
        "cell": spec.cell, "pin": spec.pin, "corner": corner_name, "loads": list(loads), "widths": widths,
        f"min_pulse_width_{spec.level}": widest(values[-1] for values in widths.values()),
    }
