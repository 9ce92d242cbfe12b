"""Leakage of every legal state, by DC operating point with the stored state set by .nodeset."""

import re
from pathlib import Path

from ocelx.characterise import spice
from ocelx.characterise.arcs import CELLS, CONSTANTS

FLOOR = 1e-16
RESULT = re.compile(r"^state(\d+) (\S+) (\S+)$")


def states(cell):
    if cell in CONSTANTS:
        return [({}, None)]
    return CELLS[cell].legal_states()


def condition(levels, q, statetable):
    """Liberty when string of one state, naming pins and Q only."""
    terms = [pin if level else f"!{pin}" for pin, level in levels.items()]
    if statetable:
        terms.append("Q" if q else "!Q")
    return " & ".join(terms)


def deck(cell, corner, netlist):
    inputs = CELLS[cell].inputs if cell in CELLS else ()
    output = CELLS[cell].outputs[0].lower() if cell in CELLS else None
    stored = bool(CELLS[cell].statetable) if cell in CELLS else False
    inverted = CELLS[cell].inverted if cell in CELLS else {}
    lines = [f"* {cell} leakage at {corner.name}", spice.header(corner, netlists=[netlist])]
    lines.append(f".param vdd={corner.vdd} " + " ".join(f"level_{pin.lower()}=0" for pin in inputs) + " stored=0")
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    lines += [f"V{pin} {pin.lower()} 0 {{level_{pin.lower()}}}" for pin in inputs]
    lines.append(f"X1 {' '.join(port.lower() for port in spice.ports(netlist, cell))} {cell}")

    # An internal inverter of an input is set too, or at tt the solver can settle a held Q wrongly
    if stored:
        lines.append(f".nodeset v({output})={{stored}} v(x1.x)={{vdd - stored}}"
                     + "".join(f" v(x1.{node})={{vdd - level_{pin.lower()}}}" for node, pin in inverted.items()))
    power = " + ".join(["i(vdd) * v(vdd)"] + [f"i(v{pin.lower()}) * v({pin.lower()})" for pin in inputs])
    probe = f"v({output})" if output else "v(hi) - v(lo)"
    lines += [".control", "set num_threads=1"]
    for index, (levels, q) in enumerate(states(cell)):
        for pin, level in levels.items():
            lines.append(f"alterparam level_{pin.lower()}={corner.vdd if level else 0}")
        if stored:
            lines.append(f"alterparam stored={corner.vdd if q else 0}")
        lines += ["reset", "op", f"let power = -({power})", f"let level = {probe}",
                  f"echo state{index} $&power $&level >> leakage.txt", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def readings(text, count, cell):
    """Power and output level of each state, from the echo lines of the deck."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            raise spice.SpiceError(f"{cell}: unreadable leakage line {line!r}")
        found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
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
    found = readings(result_file.read_text(), len(states(cell)), cell)
    statetable = bool(CELLS[cell].statetable) if cell in CELLS else False
    results = []
    for index, (levels, q) in enumerate(states(cell)):
        power, output = found[index]
        expected = CELLS[cell].output(levels, q) * corner.vdd if cell in CELLS else corner.vdd
        if not abs(output - expected) <= 0.1 * corner.vdd:
            raise spice.SpiceError(f"{cell} state {index}: output at {output:.3g} V, expected {expected:.3g} V")

        # The tie has no path from VDD to VSS but junctions at zero bias, so its figure is solver noise
        if power < -FLOOR:
            raise spice.SpiceError(f"{cell} state {index}: leakage of {power:.3g} W is not positive")
        results.append({"when": condition(levels, q, statetable), "power": max(power, 0.0) * 1e12})
    return {"cell": cell, "corner": corner_name, "states": results}
