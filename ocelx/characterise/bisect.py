"""Bisection inside one ngspice process, and the reading of what it prints.

Each search simulates both ends of its bracket first, then halves the bracket a fixed number
of times, and appends one line to result.txt: its name, whether each end worked, and the last
bracket. The bracket must hold the boundary, so the low end fails and the high end works.
"""

import re

from ocelx.characterise import spice

RESULT = re.compile(r"^(\S+) (\S+) (\S+) (\S+) (\S+)$")

# Vectors made before the first transient live in the const plot and outlast destroy
SETUP = [f"let {name} = 0" for name in ("works", "low_works", "high_works", "low", "high", "middle")]


def search(name, bracket, iterations, trial):
    """Control lines of one search. trial(value) gives the lines that set works for a value."""
    low, high = (f"{end:.10g}" for end in bracket)
    lines = trial(low) + ["let low_works = works", "destroy all"]
    lines += trial(high) + ["let high_works = works", "destroy all"]
    lines += [f"let low = {low}", f"let high = {high}", f"repeat {iterations}", "let middle = (low + high) / 2"]
    lines += trial("$&middle")
    lines += ["if works", "let high = middle", "else", "let low = middle", "end", "destroy all", "end",
              f"echo {name} $&low_works $&high_works $&low $&high >> result.txt"]
    return lines


def boundaries(text, names, what):
    """The working end of each named search, checking that each bracket held."""
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            raise spice.SpiceError(f"{what}: unreadable bisection line {line!r}")
        name, low_works, high_works, _, high = match.groups()
        try:
            ends = float(low_works), float(high_works)
            values[name] = float(high)
        except ValueError:
            raise spice.SpiceError(f"{what}: unreadable bisection line {line!r}") from None
        if ends != (0, 1):
            raise spice.SpiceError(f"{what} {name}: the bracket does not hold the boundary")
    missing = sorted(set(names) - set(values))
    if missing:
        raise spice.SpiceError(f"{what}: searches {missing} missing")
    return values
