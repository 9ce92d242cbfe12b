"""Holds the min_pulse_width figures of both Liberty files on the extracted cells.

At the largest table load, a pulse 10 % longer than the figure must write the cell from every
state that the pulse must write, and a pulse 10 % shorter must fail in at least one of them.
This holds the RN pulse of ocx_c2r_x1 and the E pulse of ocx_gc2_x1.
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


def constraint_kind(spec):
    return "rise_constraint" if spec.level == "high" else "fall_constraint"


def figure(path, spec=pulse.RESET):
    """The pulse width of the pin, from the min_pulse_width group of its pin."""
    pin = libertyfile.read(spice.ROOT / path).child("cell", spec.cell).child("pin", spec.pin)
    found = [group for timing in pin.children("timing") if timing.attributes.get("timing_type") == "min_pulse_width"
             for group in timing.children(constraint_kind(spec))]
    if len(found) != 1:
        raise PulseError(f"{path}: pin {spec.pin} of {spec.cell} has {len(found)} {spec.level} pulse widths")
    try:
        return libertyfile.scalar(found[0])
    except (libertyfile.LibertyError, ValueError) as error:
        raise PulseError(f"{path}: {error}") from None


def names(spec):
    return [f"a{case.state['A']}b{case.state['B']}" for case in spec.cases]


def deck(corner, width, spec=pulse.RESET):
    """Every state at the largest load, once 10 % longer and once 10 % shorter than width (ns)."""
    load = pulse.PULSE_LOADS[-1]
    lines = pulse.circuit(corner, spice.extracted(spec.cell), spec=spec)
    trial = pulse.trial(load)
    for case, name in zip(spec.cases, names(spec)):
        lines += pulse.set_case(corner, case, load)
        for label, factor in (("longer", 1 + MARGIN), ("shorter", 1 - MARGIN)):
            lines += trial(f"{width * factor * 1e-9:.10g}")
            lines += [f"echo {name} {label} $&works >> result.txt", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def judge(text, spec=pulse.RESET):
    """Raise unless every longer pulse works and some shorter pulse fails."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(3) not in ("0", "1"):
            raise PulseError(f"unreadable pulse line {line!r}")
        found[match.group(1), match.group(2)] = match.group(3) == "1"
    states = names(spec)
    missing = [(name, label) for name in states for label in ("longer", "shorter") if (name, label) not in found]
    if missing:
        raise PulseError(f"no result for {missing}")
    failing = [name for name in states if not found[name, "longer"]]
    if failing:
        raise PulseError(f"a pulse 10 % longer than the figure does not write from {', '.join(failing)}")
    if all(found[name, "shorter"] for name in states):
        raise PulseError("a pulse 10 % shorter than the figure writes from every state, so the figure is loose")
    return found


def hold(corner_name, spec=pulse.RESET, liberty=None):
    """Run the bench on the figure of a Liberty file, the committed one unless another is given."""
    corner = spice.corners()[corner_name]
    width = figure(liberty or LIBERTY[corner_name], spec)
    folder = FOLDER / spec.cell / corner_name
    result = folder / "result.txt"
    if result.exists():
        result.unlink()
    spice.run(deck(corner, width, spec), folder, "pulse")
    if not result.is_file():
        raise PulseError(f"{result}: the bench wrote nothing")
    return width, judge(result.read_text(), spec)


def main(arguments):
    folder = Path(arguments[0]) if arguments else None
    for spec in pulse.PULSES.values():
        for name, path in LIBERTY.items():
            width, found = hold(name, spec, folder / Path(path).name if folder else None)
            print(f"{spec.cell} {spec.pin} {name}: {width:.3f} ns, " + ", ".join(
                f"{state} {label} {'works' if works else 'fails'}" for (state, label), works in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
