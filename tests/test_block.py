"""Gates of the block flow: the router report and the stream's layouts."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEF = ROOT / "build" / "block" / "6_final.def"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "python3")


def route_gate(report):
    script = report.parent / "gate.tcl"
    script.write_text(f"source {ROOT / 'block' / 'checks.tcl'}\nrequire_clean_route {report}\n")
    return subprocess.run(["tclsh", str(script)], text=True, capture_output=True)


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
    for cell in ("ocx_inv_x1", "ocx_tap", "ocx_tie", "ocx_fill_x1", "ocx_fill_x2", "ocx_c2_x1", "ocx_c2r_x1"):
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
