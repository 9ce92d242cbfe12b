"""python -m ocelx gds|lef|site [CELL ...]"""

import argparse
import sys
from pathlib import Path

import gdstk

from ocelx.cells import CELLS


def write_gds(names, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        library = gdstk.Library("ocelx", unit=1e-6, precision=1e-9)
        library.add(CELLS[name]())
        library.write_gds(folder / f"{name}.gds", timestamp=None)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ocelx")
    parser.add_argument("view", choices=["gds", "lef", "site"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", type=Path)
    options = parser.parse_args(arguments)
    names = options.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {' '.join(unknown)}")

    if options.view == "gds":
        write_gds(names, options.out or Path("build/gds"))
    elif options.view == "lef":
        from ocelx import lef
        lef.write_cells(names, options.out or Path("build/lef"))
    else:
        from ocelx import lef
        lef.write_site(options.out or Path("build/lef"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
