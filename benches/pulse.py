"""Holds the RN min_pulse_width of both Liberty files on the extracted ocx_c2r_x1.

At the largest table load, a pulse 10 % longer than the figure must reset the cell from every
state with Q = 1, and a pulse 10 % shorter must fail in at least one of them.
"""

import re
import sys
from pathlib import Path

from ocelx import libertyfile
from ocelx.characterise import pulse, spice

FOLDER = spice.ROOT / "build" / "benches" / "pulse"
LIBERTY = {"tt": "lib/ocelx_tt_3p30V_25C.lib", "ss": "lib/ocelx_ss_3p00V_125C.lib"}
MARGIN = 0.1
RESULT = re.compile(r"^(a\db\d) (longer|shorter) (\S+)$")


class PulseError(RuntimeError):
    pass


def figure(path):
    """The low pulse width of RN, from the min_pulse_width group of its pin."""
    pin = libertyfile.read(spice.ROOT / path).child("cell", pulse.CELL).child("pin", "RN")
    found = [group for timing in pin.children("timing") if timing.attributes.get("timing_type") == "min_pulse_width"
             for group in timing.children("fall_constraint")]
    if len(found) != 1:
        raise PulseError(f"{path}: pin RN of {pulse.CELL} has {len(found)} low pulse widths")
    try:
        return libertyfile.scalar(found[0])
    except (libertyfile.LibertyError, ValueError) as error:
        raise PulseError(f"{path}: {error}") from None


def deck(corner, width):
    """Every state at the largest load, once 10 % longer and once 10 % shorter than width (ns)."""
    load = pulse.PULSE_LOADS[-1]
    lines = pulse.circuit(corner, spice.extracted(pulse.CELL))
    trial = pulse.trial(corner)
    for state in pulse.STATES:
        name = f"a{state['A']}b{state['B']}"
        lines += pulse.set_case(corner, state, load)
        for label, factor in (("longer", 1 + MARGIN), ("shorter", 1 - MARGIN)):
            lines += trial(f"{width * factor * 1e-9:.10g}")
            lines += [f"echo {name} {label} $&works >> result.txt", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def judge(text):
    """Raise unless every longer pulse works and some shorter pulse fails."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(3) not in ("0", "1"):
            raise PulseError(f"unreadable pulse line {line!r}")
        found[match.group(1), match.group(2)] = match.group(3) == "1"
    names = [f"a{state['A']}b{state['B']}" for state in pulse.STATES]
    missing = [(name, label) for name in names for label in ("longer", "shorter") if (name, label) not in found]
    if missing:
        raise PulseError(f"no result for {missing}")
    failing = [name for name in names if not found[name, "longer"]]
    if failing:
        raise PulseError(f"a pulse 10 % longer than the figure does not reset from {', '.join(failing)}")
    if all(found[name, "shorter"] for name in names):
        raise PulseError("a pulse 10 % shorter than the figure resets from every state, so the figure is loose")
    return found


def hold(corner_name):
    corner = spice.corners()[corner_name]
    width = figure(LIBERTY[corner_name])
    folder = FOLDER / corner_name
    result = folder / "result.txt"
    if result.exists():
        result.unlink()
    spice.run(deck(corner, width), folder, "pulse")
    if not result.is_file():
        raise PulseError(f"{result}: the bench wrote nothing")
    return width, judge(result.read_text())


def main():
    for name in LIBERTY:
        width, found = hold(name)
        print(f"{name}: {width:.3f} ns, " + ", ".join(f"{state} {label} {'works' if works else 'fails'}"
                                                   for (state, label), works in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
