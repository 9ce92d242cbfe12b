"""python -m ocelx gds|lef|site|library [CELL ...]"""

import argparse
import sys
from pathlib import Path

import gdstk


def write_gds(names, folder):
    """Draw every cell first, so that a cell that cannot be drawn leaves no file behind."""
    from ocelx.cells import CELLS
    libraries = {}
    for name in names:
        libraries[name] = gdstk.Library("ocelx", unit=1e-6, precision=1e-9)
        libraries[name].add(CELLS[name]())
    folder.mkdir(parents=True, exist_ok=True)
    for name, library in libraries.items():
        library.write_gds(folder / f"{name}.gds", timestamp=None)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ocelx")
    parser.add_argument("view", choices=["gds", "lef", "site", "library"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", type=Path)
    options = parser.parse_args(arguments)

    # The rule and size tables are read on import, so their faults surface here
    try:
        from ocelx.cells import CELLS
        if options.view == "library" and options.cells:
            parser.error("the library takes every cell")
        names = options.cells or list(CELLS)
        unknown = [name for name in names if name not in CELLS]
        if unknown:
            parser.error(f"unknown cell {' '.join(unknown)}")
        generate(options, names)
    except (ValueError, AttributeError, OSError) as error:
        print(f"python -m ocelx: {error}", file=sys.stderr)
        return 1
    return 0


def generate(options, names):
    if options.view == "gds":
        write_gds(names, options.out or Path("build/gds"))
    elif options.view == "lef":
        from ocelx import lef
        lef.write_cells(names, options.out or Path("build/lef"))
    elif options.view == "site":
        from ocelx import lef
        lef.write_site(options.out or Path("build/lef"))
    else:
        from ocelx import lef
        lef.write_library(names, options.out or Path("build/lef"))


if __name__ == "__main__":
    sys.exit(main())
