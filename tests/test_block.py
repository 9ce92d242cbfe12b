"""Gates of the block flow, its strap pitch, the stream's layouts, and a small netlist of our own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEF = ROOT / "build" / "block" / "6_final.def"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "python3")


def tcl(folder, command, environment=None):
    script = folder / "gate.tcl"
    script.write_text(f"source {ROOT / 'block' / 'checks.tcl'}\nputs [{command}]\n")
    return subprocess.run(["tclsh", str(script)], text=True, capture_output=True, env=environment)


def route_gate(report):
    return tcl(report.parent, f"require_clean_route {report}")


def test_empty_router_report_passes(tmp_path):
    report = tmp_path / "route_drc.rpt"
    report.write_text("")
    assert route_gate(report).returncode == 0


def test_one_violation_fails(tmp_path):
    report = tmp_path / "route_drc.rpt"
    report.write_text("violation type: Short\n")
    result = route_gate(report)
    assert result.returncode != 0 and "violations" in result.stderr


def test_missing_router_report_fails(tmp_path):
    assert route_gate(tmp_path / "route_drc.rpt").returncode != 0


def stream(cells, tmp_path):
    return subprocess.run([KLAYOUT_PYTHON, "block/stream.py", str(DEF), str(tmp_path / "out.gds"), str(cells)],
                          cwd=ROOT, text=True, capture_output=True)


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(ROOT / "build" / "gds", folder)
    return folder


def test_stream_places_every_cell(cells, tmp_path):
    result = stream(cells, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in ("ocx_inv_x1", "ocx_buf_x2", "ocx_tap", "ocx_tie", "ocx_fill_x1", "ocx_fill_x2", "ocx_c2_x1",
                 "ocx_c2r_x1", "ocx_c3_x1", "ocx_c2t_x1", "ocx_gc2_x1", "ocx_mutex_x1"):
        assert cell in result.stdout


def test_stream_fails_without_a_layout(cells, tmp_path):
    (cells / "ocx_tie.gds").unlink()
    result = stream(cells, tmp_path)
    assert result.returncode != 0 and "ocx_tie" in result.stderr


def test_stream_fails_on_an_empty_cell(cells, tmp_path):
    script = ("import klayout.db as db\nlayout = db.Layout()\nlayout.create_cell('ocx_tie')\n"
              f"layout.write({str(cells / 'ocx_tie.gds')!r})\n")
    subprocess.run([KLAYOUT_PYTHON, "-c", script], check=True)
    result = stream(cells, tmp_path)
    assert result.returncode != 0 and "empty" in result.stderr


def test_cells_at_the_limit_fit(tmp_path):
    assert tcl(tmp_path, "require_room 48 48").returncode == 0


def test_cells_past_the_limit_fail(tmp_path):
    result = tcl(tmp_path, "require_room 49 48")
    assert result.returncode != 0
    assert "block: cells need 49 sites and the core has 48 beside its taps; raise ROWS or SITES" in result.stderr


def test_room_without_a_count_fails(tmp_path):
    assert tcl(tmp_path, "require_room {} 48").returncode != 0
    assert tcl(tmp_path, "require_room 12 4.5").returncode != 0


def count(tmp_path, value):
    environment = {key: value for key, value in os.environ.items() if key != "ROWS"}
    if value is not None:
        environment["ROWS"] = value
    return tcl(tmp_path, "require_count ROWS", environment)


def test_count_from_the_environment(tmp_path):
    result = count(tmp_path, "3")
    assert result.returncode == 0 and result.stdout.strip() == "3"


@pytest.mark.parametrize("value", [None, "", "0", "03", "3x", "-1"])
def test_missing_or_garbled_count_fails(tmp_path, value):
    result = count(tmp_path, value)
    assert result.returncode != 0 and "ROWS" in result.stderr


def strap_tracks(tmp_path, sites):
    result = tcl(tmp_path, f"strap_tracks {sites}")
    assert result.returncode == 0, result.stderr
    return [int(word) for word in result.stdout.split()]


def test_release_block_keeps_its_straps(tmp_path):
    assert strap_tracks(tmp_path, 251) == [84, 20]


def test_every_core_from_13_sites_gets_a_strap_pair(tmp_path):
    # pdngen needs the offset, half a pitch and one strap of four tracks inside the core
    result = tcl(tmp_path, "lmap sites [lsort -integer [lmap n [lrepeat 288 0] {incr i}]] "
                           "{expr {$sites < 13 ? [continue] : [list $sites {*}[strap_tracks $sites]]}}")
    rows = [[int(word) for word in row.split()] for row in re.findall(r"\{([^}]*)\}", result.stdout)]
    assert [row[0] for row in rows] == list(range(13, 289))
    for sites, pitch, offset in rows:
        assert pitch % 2 == 0 and 0 < offset and offset + pitch // 2 + 4 <= sites


def test_core_too_narrow_for_a_strap_pair_fails(tmp_path):
    result = tcl(tmp_path, "strap_tracks 12")
    assert result.returncode != 0 and "no room for a VDD and a VSS strap" in result.stderr


def make_block(folder, rows, sites):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "block", "NETLIST=tests/cases/block/fork.v", "TOP=ocelx_fork",
                           f"ROWS={rows}", f"SITES={sites}", f"BLOCK={folder}"],
                          cwd=ROOT, text=True, capture_output=True, env=environment)


def release_block_state():
    folder = ROOT / "build" / "block"
    return {path.name: path.stat().st_mtime_ns for path in folder.iterdir()} if folder.is_dir() else None


@pytest.fixture(scope="module")
def fork(tmp_path_factory):
    """Two rows of 60 sites, 28.8 um wide, below the 31.68 um that the fixed straps needed."""
    folder = tmp_path_factory.mktemp("fork")
    before = release_block_state()
    result = make_block(folder, 2, 60)
    assert release_block_state() == before
    return folder, result


def test_own_netlist_routes_clean(fork):
    folder, result = fork
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "route_drc.rpt").read_text() == ""
    assert (folder / "6_final.gds").stat().st_size > 0
    assert "stream: ocelx_fork with" in result.stdout


def test_own_netlist_has_a_strap_on_whole_tracks_for_each_net(fork):
    folder, result = fork
    assert "PDN-0185" not in (folder / "flow.log").read_text()
    special = (folder / "6_final.def").read_text().split("\nSPECIALNETS ")[1]
    for net in ("VDD", "VSS"):
        wiring = re.search(rf"^    - {net} \(.*?;\n", special, re.S | re.M).group(0)
        centres = [int(x) for x in re.findall(r"ROUTED Metal4 1920 \+ SHAPE STRIPE \( (\d+) ", wiring)]
        centres += [int(x) for x in re.findall(r"NEW Metal4 1920 \+ SHAPE STRIPE \( (\d+) ", wiring)]
        assert len(centres) == 1
        assert all((centre - 960) % 480 == 0 and 4800 < centre < 4800 + 60 * 480 for centre in centres)


def fork_sites():
    """Sites of the fork netlist's cells, from the committed library LEF."""
    widths = dict(re.findall(r"^MACRO (\S+)\n(?:(?!^END).*\n)*?\s*SIZE ([\d.]+) BY", (ROOT / "lef" / "ocelx.lef").read_text(),
                             re.M))
    cells = re.findall(r"^\s*(ocx_\w+) u_", (ROOT / "tests" / "cases" / "block" / "fork.v").read_text(), re.M)
    return sum(round(float(widths[cell]) / 0.48) for cell in cells)


def test_own_netlist_that_does_not_fit_fails(tmp_path):
    before = release_block_state()
    result = make_block(tmp_path, 1, 40)
    assert result.returncode != 0
    assert (f"block: cells need {fork_sites()} sites and the core has 32 beside its taps; raise ROWS or SITES"
            in result.stdout), result.stdout
    assert not (tmp_path / "6_final.def").exists()
    assert release_block_state() == before
