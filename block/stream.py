"""Stream the routed block to GDS, with our cell layouts in place of their LEF abstracts.

Run as: python block/stream.py DEF GDS [CELL_FOLDER], with the klayout module. The DEF is read with the kit's
technology LEF, our LEF and the platform's layer map, and every macro must come from its GDS.
"""

import os
import re
import sys
from pathlib import Path

import klayout.db as db

# Always take a macro from its layout, never from LEF geometry
FROM_LAYOUT = 2


def macros(library):
    """Every macro of the library LEF, whose layouts the stream needs."""
    if not library.is_file():
        raise SystemExit(f"stream: no library LEF {library}")
    names = re.findall(r"^MACRO\s+(\S+)", library.read_text(), re.M)
    if not names:
        raise SystemExit(f"stream: no MACRO in {library}")
    return names


def stream(def_path, gds_path, cell_folder=Path("build/gds"), lef_folder=Path("lef")):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    library = lef_folder / "ocelx.lef"
    cells = macros(library)
    layouts = [(cell_folder / f"{cell}.gds").resolve() for cell in cells]
    missing = [str(path) for path in layouts if not path.is_file()]
    if missing:
        raise SystemExit(f"stream: no layout for {', '.join(missing)}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    lefs = [platform / "lef" / "sg13g2_tech.lef", library]

    # The reader takes relative paths from the DEF's folder
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.map_file = str(platform / "sg13g2.map")
    config.macro_resolution_mode = FROM_LAYOUT
    config.macro_layout_files = [str(path) for path in layouts]
    config.read_lef_with_def = False

    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"stream: {len(tops)} top cells in {def_path}")
    top = tops[0]

    # Every placed macro must have brought its layout
    used = {layout.cell(index).name for index in top.called_cells()}
    for name in sorted(used):
        cell = layout.cell(name)
        if cell.is_empty() or cell.bbox().empty():
            raise SystemExit(f"stream: cell {name} is empty")

    save = db.SaveLayoutOptions()
    save.select_cell(top.cell_index())
    layout.write(str(gds_path), save)
    return top.name, sorted(used), cells


if __name__ == "__main__":
    folder = Path(sys.argv[3]) if len(sys.argv) > 3 else Path("build/gds")
    name, used, cells = stream(Path(sys.argv[1]), Path(sys.argv[2]), folder)
    print(f"stream: {name} with {', '.join(cell for cell in used if cell in cells)}")
