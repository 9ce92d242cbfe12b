"""python -m ocelx.characterise table|constraint|leakage|pulse|liberty|cost ..."""

import argparse
import json
import sys
from pathlib import Path

from ocelx.characterise import constraint, cost, leakage, liberty, pulse, table
from ocelx.characterise.arcs import CELLS
from ocelx.characterise.spice import SpiceError


def save(result, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ocelx.characterise")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("table", "constraint", "leakage", "pulse"):
        command = commands.add_parser(name)
        command.add_argument("job", help="CELL.TABLE (CELL.TABLE.rowsA-B for some slew rows), CELL.KIND_PIN, "
                                         "CELL.leakage or CELL.pulse_PIN")
        command.add_argument("corner")
        command.add_argument("--out", type=Path, default=Path("build/char"))
    command = commands.add_parser("join", help="one table from the parts of its rows")
    command.add_argument("job", help="CELL.TABLE")
    command.add_argument("corner")
    command.add_argument("parts", nargs="+", help="rows of each part, such as rows0-3")
    command.add_argument("--out", type=Path, default=Path("build/char"))
    command = commands.add_parser("liberty")
    command.add_argument("corner")
    command.add_argument("--results", type=Path, default=Path("build/char"))
    command.add_argument("--lef", type=Path, default=Path("lef"))
    command.add_argument("--out", type=Path, required=True)
    command = commands.add_parser("cost", help="CPU time of every job, largest first")
    command.add_argument("--results", type=Path, default=Path("build/char"))
    options = parser.parse_args(arguments)

    try:
        if options.command == "liberty":
            liberty.write(options.corner, options.results, options.lef, options.out)
            return 0
        if options.command == "cost":
            print(cost.report(cost.read(options.results)))
            return 0
        cell, _, name = options.job.partition(".")
        folder = options.out / options.corner
        run = folder / options.job
        if options.command == "join":
            parts = [json.loads((folder / f"{options.job}.{rows}.json").read_text()) for rows in options.parts]
            result = table.join(parts)
        elif options.command == "table":
            name, _, rows = name.partition(".")
            points = table.rows_of(rows) if rows else None
            result = table.characterise(cell, name, options.corner, run, points)
        elif options.command == "leakage":
            result = leakage.characterise(cell, options.corner, run)
        elif options.command == "pulse":
            kind, _, pin = name.partition("_")
            if kind != "pulse" or (cell, pin) not in pulse.PULSES:
                raise ValueError(f"no pulse search for {options.job}")
            result = pulse.characterise(options.corner, run, spec=pulse.PULSES[cell, pin])
        else:
            names = [check.name for check in CELLS[cell].constraints]
            if name not in names:
                raise ValueError(f"{cell} has no constraint {name}")
            result = constraint.characterise(cell, names.index(name), options.corner, run)
        save(result, folder / f"{options.job}.json")
        cost.record(folder / f"{options.job}.json", options.job, options.corner, cost.spent())
    except (SpiceError, KeyError, ValueError, OSError) as error:
        print(f"python -m ocelx.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
