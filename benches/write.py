"""C-element writes at ss, hot and cold, on the drive bench's steps and load.

Every step has a window of its own, and the drive bench's edges() raises unless the
output sits at the level the step calls for at the end of it, so a write that does not
complete fails. The write time runs from 50 % of the step's input to 50 % of the output.
"""

import sys

from benches import drive
from ocelx.characterise import spice

FOLDER = spice.ROOT / "build" / "benches" / "write"
CELLS = ("ocx_c2_x1", "ocx_c2r_x1", "ocx_c3_x1", "ocx_c2t_x1", "ocx_gc2_x1")

# The hot run keeps the corner's own temperature
TEMPERATURES = {"hot": None, "cold": -40.0}


def temperature(corner, label):
    override = TEMPERATURES[label]
    return corner.temp if override is None else override


def writes(name, label):
    corner = spice.corners()["ss"]
    columns = drive.simulate(name, corner, FOLDER / name / label, TEMPERATURES[label])
    return drive.edges(columns, name, corner.vdd)


def main(names):
    corner = spice.corners()["ss"]
    print(f"{'cell':12} {'temperature':>11}  {'arc':26} {'output':7} {'write':>9}")
    for name in names or CELLS:
        for label in TEMPERATURES:
            for edge in writes(name, label):
                sense = "rise" if edge.rising else "fall"
                celsius = f"{temperature(corner, label):g} C"
                print(f"{name:12} {celsius:>11}  {edge.arc:26} {sense:7} {edge.delay * 1e9:6.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
