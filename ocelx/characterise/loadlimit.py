"""Output load limits, and the check that no allowed point of a Liberty file lies outside its tables.

An output's max_capacitance is the least load at which any of its transition tables, at any
input slew of the axis and at any corner, reaches the largest slew index. Tables are taken as
piecewise linear in load, as a timer interpolates them, so the limit holds between rows too.
"""

import argparse
import math
import sys
from pathlib import Path

from ocelx import libertyfile
from ocelx.libertyfile import LibertyError

TRANSITIONS = ("rise_transition", "fall_transition")


class LoadLimitError(ValueError):
    pass


def crossing(loads, values, limit):
    """Least load at which the piecewise-linear curve reaches limit, or the largest load if it never does."""
    if len(loads) != len(values) or len(loads) < 2 or any(b <= a for a, b in zip(loads, loads[1:])):
        raise LoadLimitError(f"a curve of {len(values)} values on {len(loads)} rising loads")
    if values[0] > limit:
        raise LoadLimitError(f"transition {values[0]} at the smallest load {loads[0]} is past {limit}")
    for (low, high), (first, second) in zip(zip(loads, loads[1:]), zip(values, values[1:])):
        if second > limit:
            return low + (high - low) * (limit - first) / (second - first)
    return loads[-1]


def max_capacitance(curves, loads, limit, digits=5):
    """The least crossing over every curve, rounded down so that the limit stays inside."""
    if not curves:
        raise LoadLimitError("no transition curves")
    least = min(crossing(loads, curve, limit) for curve in curves)
    return math.floor(least * 10 ** digits + 1e-9) / 10 ** digits


def interpolate(loads, values, load):
    if not loads[0] <= load <= loads[-1]:
        raise LoadLimitError(f"load {load} lies outside the table's {loads[0]} to {loads[-1]}")
    for (low, high), (first, second) in zip(zip(loads, loads[1:]), zip(values, values[1:])):
        if load <= high:
            return first + (second - first) * (load - low) / (high - low)
    return values[-1]


def check_pin(cell, pin):
    """Problems of one output pin: a missing limit, or a transition past its table's slew axis."""
    problems = []
    tables = [group for timing in pin.children("timing") for kind in TRANSITIONS for group in timing.children(kind)]
    if not tables:
        return problems
    if "max_capacitance" not in pin.attributes:
        return [f"{cell.name}/{pin.name}: no max_capacitance"]
    limit = pin.number("max_capacitance")
    for group in tables:
        slews, loads, rows = libertyfile.table(group)
        if not loads or len(rows) != len(slews):
            raise LoadLimitError(f"{cell.name}/{pin.name} {group.kind}: not a slew by load table")
        if not loads[0] <= limit <= loads[-1]:
            problems.append(f"{cell.name}/{pin.name} {group.kind}: max_capacitance {limit} pF "
                            f"lies outside the loads {loads[0]} to {loads[-1]}")
            continue
        for slew, row in zip(slews, rows):
            value = interpolate(loads, row, limit)
            if value > max(slews) + 1e-9:
                problems.append(f"{cell.name}/{pin.name} {group.kind}: {value:.4f} ns at {limit} pF "
                                f"and input slew {slew}, past the axis end {max(slews)}")
    return problems


def check(path):
    """Every problem of one Liberty file, including inputs of timed cells without max_transition."""
    library = libertyfile.read(path)
    problems = []
    for cell in library.children("cell"):
        pins = cell.children("pin")
        outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
        axis = set()
        for pin in outputs:
            problems += check_pin(cell, pin)
            for timing in pin.children("timing"):
                for kind in TRANSITIONS:
                    for group in timing.children(kind):
                        axis.add(max(libertyfile.table(group)[0]))
        if len(axis) > 1:
            problems.append(f"{cell.name}: transition tables end at different slews {sorted(axis)}")
        for pin in pins:
            if pin.attributes.get("direction") != "input" or not axis:
                continue
            if "max_transition" not in pin.attributes:
                problems.append(f"{cell.name}/{pin.name}: no max_transition")
            elif abs(pin.number("max_transition") - max(axis)) > 1e-9:
                problems.append(f"{cell.name}/{pin.name}: max_transition {pin.number('max_transition')} "
                                f"is not the axis end {max(axis)}")
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ocelx.characterise.loadlimit")
    parser.add_argument("liberty", type=Path, nargs="+")
    options = parser.parse_args(arguments)
    failed = False
    for path in options.liberty:
        try:
            problems = check(path)
        except (LibertyError, LoadLimitError, KeyError, ValueError) as error:
            problems = [f"unreadable: {error}"]
        for problem in problems:
            print(f"{path}: {problem}", file=sys.stderr)
        failed |= bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
