"""Bisection inside one ngspice process, and the reading of what it prints.

A search first proves its bracket: it simulates both ends, and while both work (or both fail)
it moves the bracket down (or up) by its width and doubles the width, within the bounds that
the old wide searches used. It then halves the bracket until it is no wider than RESOLUTION and
appends one line to result.txt, with its name, whether each end worked, and the last bracket.
The low end must fail and the high end work. A search starts either from its bounds or from a
bracket about a neighbour's answer.
"""

import re

from ocelx.characterise import spice

RESULT = re.compile(r"^(\S+) (\S+) (\S+) (\S+) (\S+)$")

# The resolution of the searches from their old wide brackets, 4 ns over 4096
RESOLUTION = 4e-9 / 4096

# Vectors made before the first transient live in the const plot and outlast destroy
SETUP = [f"let {name} = 0" for name in
         ("works", "low_works", "high_works", "low", "high", "middle", "width", "stuck", "count")]


def number(value):
    return f"{value:.10g}"


def prove(bounds, trial):
    """Lines that test both ends of [low, high] and move it until they differ or a bound stops it."""
    floor, top = (number(value) for value in bounds)
    lines = trial("$&low") + ["let low_works = works", "destroy all"]
    lines += trial("$&high") + ["let high_works = works", "destroy all"]
    lines += ["let width = high - low", "let stuck = 0", "while (low_works eq high_works) and (stuck eq 0)"]

    # Both ends work, so the boundary lies below the bracket
    lines += ["if low_works", f"if low le {floor}", "let stuck = 1", "else",
              "let high = low", "let high_works = 1", "let low = low - width",
              f"if low lt {floor}", f"let low = {floor}", "end",
              *trial("$&low"), "let low_works = works", "destroy all", "end"]

    # Both ends fail, so it lies above
    lines += ["else", f"if high ge {top}", "let stuck = 1", "else",
              "let low = high", "let low_works = 0", "let high = high + width",
              f"if high gt {top}", f"let high = {top}", "end",
              *trial("$&high"), "let high_works = works", "destroy all", "end", "end"]
    return lines + ["let width = 2 * width", "end"]


def halvings(resolution, trial):
    """Lines that halve [low, high] until it is no wider than the resolution."""
    return [f"let count = ceil(ln((high - low) / {number(resolution)}) / ln(2) - 1e-6)",
            "while count gt 0", "let middle = (low + high) / 2", *trial("$&middle"),
            "if works", "let high = middle", "else", "let low = middle", "end", "destroy all",
            "let count = count - 1", "end"]


def search(name, bounds, trial, near=None, resolution=RESOLUTION):
    """Control lines of one search. trial(value) gives the lines that set works for a value.

    near is (vector, half width): the search starts from the vector's value plus and minus the
    half width, inside the bounds. The vector must be made before the first transient, as
    SETUP's are.
    """
    floor, top = (number(value) for value in bounds)
    if near is None:
        lines = [f"let low = {floor}", f"let high = {top}"]
    else:
        vector, width = near
        lines = [f"let low = {vector} - {number(width)}", f"let high = {vector} + {number(width)}",
                 f"if low lt {floor}", f"let low = {floor}", "end", f"if high gt {top}", f"let high = {top}", "end"]
    lines += prove(bounds, trial) + halvings(resolution, trial)
    return lines + [f"echo {name} $&low_works $&high_works $&low $&high >> result.txt"]


def boundaries(text, names, what, resolution=RESOLUTION):
    """The working end of each named search, checking that each bracket held and closed.

    ngspice prints six significant figures, so a bracket of a few nanoseconds may read up to
    about 2 % wider than it is.
    """
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            raise spice.SpiceError(f"{what}: unreadable bisection line {line!r}")
        name, low_works, high_works, low, high = match.groups()
        try:
            ends = float(low_works), float(high_works)
            low, high = float(low), float(high)
        except ValueError:
            raise spice.SpiceError(f"{what}: unreadable bisection line {line!r}") from None
        if ends != (0, 1):
            raise spice.SpiceError(f"{what} {name}: the bracket does not hold the boundary")
        if not 0 < high - low <= 1.05 * resolution:
            raise spice.SpiceError(f"{what} {name}: the search stopped at {low:.6g} to {high:.6g} s")
        values[name] = high
    missing = sorted(set(names) - set(values))
    if missing:
        raise spice.SpiceError(f"{what}: searches {missing} missing")
    return values
