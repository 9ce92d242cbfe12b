"""Least width of a pulse that writes a cell from every state where it must, by bisection.

The cell is first written to the state before the pulse, the inputs are set to the state, and
the pin is pulsed. A pulse works when Q completes the transition that the pulse drives and then
settles where the function says. RN of ocx_c2r_x1 is pulsed low from each state with Q = 1: Q must
pass 10 % of VDD and settle at 0 when A and B differ, and back at 1 when both are high, because RN
released with A = B = 1 fires Q again. E of ocx_gc2_x1 is pulsed high with A = B opposite to Q, and
Q must pass 90 % of the way to the new level and stay there. The width runs between the 50 %
crossings of the pin, and every state and load is one search. The phases before the pulse end
once they have settled in a transient of the same case without the pulse.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy

from ocelx.characterise import bisect, measure, settle, spice
from ocelx.characterise.table import (FIRST, LOADS, MARGIN, MAX_STEP, OFFSET, RAMP, SETUP_SLEW, TAIL, response, rest,
                                      trimmed, window)


@dataclass(frozen=True)
class Case:
    state: dict          # A and B during the pulse
    start: dict          # A and B from the start, which with the pin's first level set Q
    write: dict          # A and B after the first edges, which keep or change Q before the pulse
    target: int          # the level the pulse drives Q to
    expected: int        # the level Q settles at


@dataclass(frozen=True)
class Pulse:
    cell: str
    pin: str
    level: str           # high or low, the pulse's level
    first: int           # the pin's level until the write, before it goes idle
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
BOUNDS = (0.15e-9, 5e-9)

# A search after the first starts 62.5 ps either side of the answer before it at its load, or at
# the other load for the first case
NEAR = 64 * bisect.RESOLUTION


def label(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def search_name(state, index):
    return f"a{state['A']}b{state['B']}_load{index}"


def timing(load):
    """Latest time at which A and B take the state, latest start of the pulse, and the window after each."""
    span = window(SLEW, load)
    state_time = round(FIRST + span, 12) + OFFSET
    return state_time, round(state_time + span, 12) + OFFSET, span


def lead_in(corner, netlist, case, load, folder, spec=RESET):
    """Times at which A and B take the state and the pulse starts, from a transient without the pulse.

    Each phase ends a margin after it has settled, and the state rests as long before the pulse as
    a table's measured edge has.
    """
    latest_state, latest_start, span = timing(load)
    vectors = ["v(q)", "i(vdd)", "i(va)", "i(vb)", f"i(v{spec.pin.lower()})"]
    lines = circuit(corner, netlist, spec)
    lines += ["set wr_singlescale", "set wr_vecnames", *set_case(corner, case, load), "alterparam start = 1", "reset",
              f"tran 10p {latest_start + TAIL:.10g} 0 {MAX_STEP:.3g}", f"wrdata lead_in.txt {' '.join(vectors)}",
              ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "lead_in")
    waveforms = settle.Waveforms(spice.read_columns(Path(folder) / "lead_in.txt"))
    setup = RAMP * SETUP_SLEW * 1e-9
    times = []
    for begin, end, moving in ((FIRST, latest_state, [pin for pin in "AB" if case.start[pin] != case.write[pin]]
                                + ([spec.pin] if spec.first != spec.idle else [])),
                               (latest_state, latest_start, [pin for pin in "AB" if case.write[pin] != case.state[pin]])):
        level = round(float(numpy.interp(end, waveforms.times, waveforms.columns["v(q)"])) / corner.vdd) * corner.vdd
        currents = {"i(vdd)": FIRST, **{f"i(v{pin.lower()})": begin for pin in moving}}
        found = settle.settled_at(waveforms, begin, end, begin + setup, {"v(q)": level}, currents, corner.vdd)
        if found is None:
            raise spice.SpiceError(f"{spec.cell} {spec.pin} pulse from {label(case.state)} at {corner.name}: "
                                   f"the state has not settled by {end:.4g} s")
        times.append(found - begin)
    state_time = FIRST + trimmed(times[0] + MARGIN, span)
    return state_time, state_time + trimmed(times[1] + MARGIN + rest(corner), span)


def circuit(corner, netlist, spec=RESET):
    """The cell with its sources and load, with the state, times, load and width as parameters."""
    setup = RAMP * SETUP_SLEW * 1e-9
    idle, active = ("{vdd}", "0") if spec.idle else ("0", "{vdd}")
    first = "{vdd}" if spec.first else "0"
    lines = [f"* {spec.cell} {spec.pin} pulse width at {corner.name}", spice.header(corner, netlists=[netlist])]
    lines.append(f".param vdd={corner.vdd} cload=1f start_a=0 start_b=0 write_a=0 write_b=0 level_a=0 level_b=0"
                 f" width=1n state=10n start=20n ramp={RAMP * SLEW * 1e-9:.10g}")
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for pin in ("a", "b"):
        lines.append(f"V{pin.upper()} {pin} 0 PWL(0 {{start_{pin}}} {FIRST:.10g} {{start_{pin}}}"
                     f" {FIRST + setup:.10g} {{write_{pin}}} {{state}} {{write_{pin}}}"
                     f" {{state + {setup:.10g}}} {{level_{pin}}})")
    lines.append(f"V{spec.pin} {spec.pin.lower()} 0 PWL(0 {first} {FIRST:.10g} {first} {FIRST + setup:.10g} {idle}"
                 f" {{start - ramp/2}} {idle} {{start + ramp/2}} {active}"
                 f" {{start - ramp/2 + width}} {active} {{start + ramp/2 + width}} {idle})")
    lines.append(f"X1 {' '.join(port.lower() for port in spice.ports(netlist, spec.cell))} {spec.cell}")
    lines.append("CL q 0 {cload}")
    lines += [".control", "set num_threads=1", f"let swing = {corner.vdd}", "let expected = 0", "let target = 0",
              "let stop = 0", "let judge = 0", *bisect.SETUP]
    return lines


def trial(load, start=None, wide=False):
    """Lines that simulate one width and set works. The transient stops the response time after
    the pulse ends, and where Q is still between 10 and 90 % of VDD there it runs again to the
    window after the pulse. A wide trial waits the window after the widest pulse and 1 ns more.
    The pulse starts at start, by default the latest."""
    _, latest, span = timing(load)
    start = latest if start is None else start
    end = start + RAMP * SLEW * 1e-9 / 2
    if wide:
        first = [f"let stop = {end + BOUNDS[1] + span + 1e-9:.10g}"]
    else:
        first = [f"let stop = {end + min(response(load), span) + TAIL:.10g} + ({{value}})"]
    judge = [f"meas tran qmin min v(q) from={start:.10g} to=$&judge",
             f"meas tran qmax max v(q) from={start:.10g} to=$&judge",
             "meas tran qend find v(q) at=$&judge",
             "let works = ((qmin lt 0.1 * swing) * (1 - target) + (qmax gt 0.9 * swing) * target)"
             " * ((qend gt 0.9 * swing) * expected + (qend lt 0.1 * swing) * (1 - expected))"]
    again = [] if wide or response(load) >= span else [
        "meas tran qlast find v(q) at=$&judge", "if (qlast gt 0.1 * swing) and (qlast lt 0.9 * swing)",
        f"let stop = {end + span + TAIL:.10g} + ({{value}})", "let judge = stop - 1e-10", "reset",
        f"tran 10p $&stop 0 {MAX_STEP:.3g}", "end"]
    run = ["let judge = stop - 1e-10", "alterparam width = {value}", "reset", f"tran 10p $&stop 0 {MAX_STEP:.3g}"]
    return lambda value: [line.replace("{value}", value) for line in first + run + again] + judge


def set_case(corner, case, load, times=None):
    """Lines that set the case's levels and load, and the times of its state and pulse (the latest by default)."""
    state_time, start = times or timing(load)[:2]
    lines = []
    for pin in ("A", "B"):
        lines += [f"alterparam start_{pin.lower()}={corner.vdd * case.start[pin]}",
                  f"alterparam write_{pin.lower()}={corner.vdd * case.write[pin]}",
                  f"alterparam level_{pin.lower()}={corner.vdd * case.state[pin]}"]
    return lines + [f"alterparam cload={load * 1e-12:.6g}", f"alterparam state={state_time:.10g}",
                    f"alterparam start={start:.10g}", f"let target = {case.target}", f"let expected = {case.expected}"]


def deck(corner, netlist, loads=PULSE_LOADS, spec=RESET, wide=False, times=None):
    """Every search of one pin. times maps a search to its state and pulse times, the latest by default."""
    times = times or {}
    lines = circuit(corner, netlist, spec)
    lines += [f"let answer_{search_name(case.state, index)} = 0" for case in spec.cases for index in range(len(loads))]
    done = []
    for case in spec.cases:
        for index, load in enumerate(loads):
            name = search_name(case.state, index)
            same = [other for other, other_index in done if other_index == index]
            near = None
            if not wide and same:
                near = (f"answer_{same[-1]}", NEAR)
            elif not wide and done:
                near = (f"answer_{done[-1][0]}", NEAR)
            state_time, start = times.get(name) or timing(load)[:2]
            lines += set_case(corner, case, load, (state_time, start))
            lines += bisect.search(name, BOUNDS, trial(load, start, wide), near)
            lines.append(f"let answer_{name} = high")
            done.append((name, index))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def widest(widths):
    """The pulse width that works in every state: the greatest of them."""
    return measure.worst(widths)


def characterise(corner_name, folder, loads=PULSE_LOADS, spec=RESET, wide=False):
    """Every search of one pin. Wide searches are the slower reference."""
    corner = spice.corners()[corner_name]
    folder = Path(folder)
    result_file = folder / "result.txt"
    if result_file.exists():
        result_file.unlink()
    netlist = spice.extracted(spec.cell)
    times = {} if wide else {search_name(case.state, index): lead_in(corner, netlist, case, load,
                                                                     folder / search_name(case.state, index), spec)
                             for case in spec.cases for index, load in enumerate(loads)}
    spice.run(deck(corner, netlist, loads, spec=spec, wide=wide, times=times), folder, "pulse")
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
