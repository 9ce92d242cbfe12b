"""ngspice on the extracted cells: corners from the specification, one process and one thread per deck."""

import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ocelx.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
KIT = "ihp-sg13g2"

# Lines that void a run even when ngspice exits with status 0
FATAL = ("error", "timestep too small", "singular matrix", "no such vector", "could not find", "aborted")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise SpiceError(f"{path}: no [[corner]] tables")
    return {
        entry["name"]: Corner(entry["name"], f"mos_{entry['process']}", float(entry["vdd"]), float(entry["temp"]))
        for entry in entries
    }


# Where standby leakage is worst; a Liberty corner only after release 2
STANDBY = Corner("ff", "mos_ff", 3.6, 125.0)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    models = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise SpiceError(f"{models}: no ngspice set-up for {KIT}")
    return models


def header(corner, temp=None, netlists=()):
    lines = [f".lib cornerMOShv.lib {corner.section}", f".temp {corner.temp if temp is None else temp}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines) + "\n"


def extracted(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SpiceError(f"{path}: no extracted netlist, run make {path}")
    return path


def ports(netlist, cell):
    """Port order of a cell's .subckt line."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise SpiceError(f"{netlist}: no .subckt {cell}")


def run(deck, folder, name="deck"):
    """Run one deck in batch mode in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_root()
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder / name}.sp: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL) and "warning" not in lowered:
            raise SpiceError(f"{folder / name}.sp: {line.strip()}")
    return log


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no simulation output")
    lines = path.read_text().split("\n")
    names = lines[0].split() if lines else []
    if not names:
        raise SpiceError(f"{path}: empty simulation output")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields where {len(names)} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: unreadable number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise SpiceError(f"{path}: fewer than two time points")
    return columns
