"""Leakage of every legal state, by DC operating point with the stored state set by .nodeset."""

import re
from pathlib import Path

from ocelx.characterise import spice
from ocelx.characterise.arcs import CELLS, CONSTANTS

FLOOR = 1e-16
RESULT = re.compile(r"^state(\d+)((?: \S+)+)$")


def states(cell):
    if cell in CONSTANTS:
        return [({}, None)]
    return CELLS[cell].legal_states()


def condition(levels, stored):
    """Liberty when string of one state, naming pins only: the inputs, then the stored outputs."""
    terms = [pin if level else f"!{pin}" for pin, level in {**levels, **stored}.items()]
    return " & ".join(terms)


def probes(cell):
    """What each state reads back: every output of a timed cell, or the tie's two outputs apart."""
    if cell in CELLS:
        return [f"v({output.lower()})" for output in CELLS[cell].outputs]
    return ["v(hi) - v(lo)"]


def deck(cell, corner, netlist):
    description = CELLS.get(cell)
    inputs = description.inputs if description else ()
    stored = description.outputs if description and description.statetable else ()
    held = description.held if stored else {}
    inverted = description.inverted if stored else {}
    lines = [f"* {cell} leakage at {corner.name}", spice.header(corner, netlists=[netlist])]
    lines.append(f".param vdd={corner.vdd} " + " ".join(
        [f"level_{pin.lower()}=0" for pin in inputs] + [f"stored_{output.lower()}=0" for output in stored]))
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    lines += [f"V{pin} {pin.lower()} 0 {{level_{pin.lower()}}}" for pin in inputs]
    lines.append(f"X1 {' '.join(port.lower() for port in spice.ports(netlist, cell))} {cell}")

    # An internal inverter of an input is set too, or at tt the solver can settle a held Q wrongly
    if stored:
        terms = []
        for output in stored:
            terms.append(f"v({output.lower()})={{stored_{output.lower()}}}")
            terms += [f"v(x1.{node})={{vdd - stored_{output.lower()}}}" for node, pin in held.items() if pin == output]
        terms += [f"v(x1.{node})={{vdd - level_{pin.lower()}}}" for node, pin in inverted.items()]
        lines.append(".nodeset " + " ".join(terms))
    power = " + ".join(["i(vdd) * v(vdd)"] + [f"i(v{pin.lower()}) * v({pin.lower()})" for pin in inputs])
    read = probes(cell)
    lines += [".control", "set num_threads=1"]
    for index, (levels, q) in enumerate(states(cell)):
        for pin, level in levels.items():
            lines.append(f"alterparam level_{pin.lower()}={corner.vdd if level else 0}")
        for output, level in (description.levels(q).items() if stored else ()):
            lines.append(f"alterparam stored_{output.lower()}={corner.vdd if level else 0}")
        lines += ["reset", "op", f"let power = -({power})"]
        lines += [f"let level{number} = {probe}" for number, probe in enumerate(read)]
        echoed = " ".join(f"$&level{number}" for number in range(len(read)))
        lines += [f"echo state{index} $&power {echoed} >> leakage.txt", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def readings(text, count, cell, levels=1):
    """Power and output levels of each state, from the echo lines of the deck."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        fields = match.group(2).split() if match else []
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            values = ()
        if len(values) != 1 + levels:
            raise spice.SpiceError(f"{cell}: unreadable leakage line {line!r}")
        found[int(match.group(1))] = values
    missing = sorted(set(range(count)) - set(found))
    if missing:
        raise spice.SpiceError(f"{cell}: states {missing} missing")
    return found


def characterise(cell, corner_name, folder, corner=None, netlist=None):
    """Leakage of every state at a named corner, or at a Corner given outside the limits file."""
    corner = corner or spice.corners()[corner_name]
    folder = Path(folder)
    result_file = folder / "leakage.txt"
    if result_file.exists():
        result_file.unlink()
    log = spice.run(deck(cell, corner, netlist or spice.extracted(cell)), folder, "leakage")

    # Without convergence ngspice quietly takes the end of a transient as the operating point
    if "transient op" in log.lower():
        raise spice.SpiceError(f"{cell}: an operating point fell back to a transient")

    if not result_file.is_file():
        raise spice.SpiceError(f"{result_file}: the operating points wrote nothing")
    found = readings(result_file.read_text(), len(states(cell)), cell, len(probes(cell)))
    description = CELLS.get(cell)
    stored = bool(description.statetable) if description else False
    results = []
    for index, (levels, q) in enumerate(states(cell)):
        power, *read = found[index]
        expected = list(description.levels(description.output(levels, q)).values()) if description else [1]
        for output, level in zip(read, expected):
            if not abs(output - level * corner.vdd) <= 0.1 * corner.vdd:
                raise spice.SpiceError(f"{cell} state {index}: output at {output:.3g} V, "
                                       f"expected {level * corner.vdd:.3g} V")

        # The tie has no path from VDD to VSS but junctions at zero bias, so its figure is solver noise
        if power < -FLOOR:
            raise spice.SpiceError(f"{cell} state {index}: leakage of {power:.3g} W is not positive")
        when = condition(levels, description.state_levels(q) if stored else {})
        results.append({"when": when, "power": max(power, 0.0) * 1e12})
    return {"cell": cell, "corner": corner_name, "states": results}
