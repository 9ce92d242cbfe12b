"""SDF from OpenSTA against the Verilog models."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ocelx import verilog
from ocelx.sdfcheck import SdfError, check, iopaths

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "sdf" / "netlist.v"
CASE_SDF = CASES / "sdf" / "sdf_case.sdf"
CASE_LIBERTY = CASES / "verilog" / "cells.lib"
LIBERTY = ROOT / "lib" / "ocelx_tt_3p30V_25C.lib"


def write_sdf(tmp_path, liberty, clear_arcs=True):
    assert shutil.which("sta"), "OpenSTA is not installed"
    out = tmp_path / "sdf_case.sdf"
    script = tmp_path / "write_sdf.tcl"

    # Without sta_preset_clear_arcs_enabled OpenSTA leaves the clear arc untimed and writes it with delay 0.
    script.write_text(
        f"set sta_preset_clear_arcs_enabled {int(clear_arcs)}\n"
        f"read_liberty {{{liberty}}}\n"
        f"read_verilog {{{NETLIST}}}\n"
        "link_design sdf_case\n"
        f"write_sdf -no_timestamp {{{out}}}\n"
    )
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0 and not (result.stdout + result.stderr).strip(), result.stdout + result.stderr
    return out.read_text()


def test_written_sdf_annotates_every_path(tmp_path):
    records = check(write_sdf(tmp_path, LIBERTY), verilog.verilog(LIBERTY))
    rn = {record.condition: record.delays for record in records
          if record.instance == "u_c2r" and record.source == "RN" and record.destination == "Q"}
    assert set(rn) == {None, "A==1'b1&&B==1'b1"}, rn
    assert len(rn["A==1'b1&&B==1'b1"]) == 1 and rn[None][0] == (), rn
    assert {record.instance for record in records} == {"u_inv", "u_c2", "u_c2r"}


def test_clear_arc_untimed_without_preset_clear(tmp_path):
    with pytest.raises(SdfError, match=r"u_c2r RN -> Q: delays \(\(\), \(0.0, 0.0\)\)"):
        check(write_sdf(tmp_path, LIBERTY, clear_arcs=False), verilog.verilog(LIBERTY))


def test_case_sdf_passes():
    text = CASE_SDF.read_text()
    records = check(text, verilog.verilog(CASE_LIBERTY))
    assert len(records) == 7

    # An IOPATH from the edge of an edge-sensitive path annotates it too
    old = "(COND A == 1'b1 && B == 1'b1\n     (IOPATH RN Q"
    assert text.count(old) == 1
    records = check(text.replace(old, old.replace("RN Q", "(posedge RN) Q")), verilog.verilog(CASE_LIBERTY))
    assert [record.edge for record in records if record.condition] == ["posedge"]


@pytest.mark.parametrize("old, new, message", [
    ("(1.286::1.286))\n  )\n )\n)\n", "(1.286::1.286))\n  )\n )\n", "the file ends inside 1 groups"),
    ("(1.286::1.286))\n  )\n )\n)\n", "(1.286::1.286))\n  )\n )\n)\n)\n", "a ')' without its '('"),
    ('(DESIGN "sdf_case")', '(DESIGN "sdf_case)', "unreadable text"),
    ("(INSTANCE u_c2)", "u_c2", "a CELL without one CELLTYPE and INSTANCE"),
    ("(IOPATH A Y (0.121::0.121)", "(IOPATH A Y (0.121::0.12l)", "is not a number"),
    ("(IOPATH A Y (0.121::0.121)", "(IOPATH A Y (0.121:0.121)", "is not read"),
    ("(IOPATH A Y (0.121::0.121)", "(IOPATH A Y {0.121::0.121}", "is not read"),
    ("(IOPATH RN Q () (0.289::0.289))", "(IOPATH RN Q () (0.000::0.000))", "are not all positive"),
    ("(IOPATH RN Q () (0.289::0.289))", "(IOPATH RN Q () (0.289::-0.001))", "are not all positive"),
    ("(IOPATH RN Q () (0.289::0.289))", "(IOPATH RN Q () ())", "are not all positive"),
    ("(IOPATH B Q (0.269::0.269) (0.382::0.382))", "(IOPATH B Q (0.269::0.269) (0::0.382))", "are not all positive"),
    ("(COND A == 1'b1 && B == 1'b1\n     (IOPATH RN Q (0.327::0.327)))", "(IOPATH RN Q (0.327::0.327))",
     "no IOPATH for the path RN -> Q under A==1'b1&&B==1'b1"),
    ("(COND A == 1'b1 && B == 1'b1", "(COND A == 1'b1 && B == 1'b0", "no path in the model"),
    ("(COND A == 1'b1 && B == 1'b1\n     (IOPATH RN Q", "(COND A == 1'b1 && B == 1'b1\n     (IOPATH (negedge RN) Q",
     "no path in the model"),
    ("(IOPATH A Q (0.276::0.276) (0.395::0.395))\n", "", "no IOPATH for the path A -> Q"),
    ("(IOPATH A Y", "(IOPATH B Y", "no path in the model"),
    ('(CELLTYPE "ocx_c2_x1")', '(CELLTYPE "ocx_c2_x2")', "no path in the model"),
    ("(TIMESCALE 1ns)", "(TIMESCALE 1ps)", "TIMESCALE"),
    ("(TIMESCALE 1ns)\n", "", "TIMESCALE"),
    ("(ABSOLUTE\n    (IOPATH A Y", "(INCREMENT\n    (IOPATH A Y", "only ABSOLUTE"),
])
def test_bad_sdf_fails(old, new, message):
    text = CASE_SDF.read_text()
    assert text.count(old) == 1
    with pytest.raises(SdfError, match=re.escape(message)):
        check(text.replace(old, new), verilog.verilog(CASE_LIBERTY))


def test_empty_sdf_fails():
    with pytest.raises(SdfError, match="expected one DELAYFILE"):
        check("", verilog.verilog(CASE_LIBERTY))
    with pytest.raises(SdfError, match="no IOPATH"):
        check("(DELAYFILE (TIMESCALE 1ns))", verilog.verilog(CASE_LIBERTY))


ANNOTATED_BENCH = """`timescale 1ns / 1ps
module bench;
  reg a, b, rn;
  wire y, q, qr;
  sdf_case dut (.a(a), .b(b), .rn(rn), .y(y), .q(q), .qr(qr));

  always @(y) $display("y %b %0.3f", y, $realtime);
  always @(q) $display("q %b %0.3f", q, $realtime);
  always @(qr) $display("qr %b %0.3f", qr, $realtime);

  initial begin
    $sdf_annotate("sdf_case.sdf", dut);
    a = 1'b0; b = 1'b0; rn = 1'b0;
    #10 rn = 1'b1;
    #10 a = 1'b1;
    #10 b = 1'b1;
    #10 rn = 1'b0;
    #10 rn = 1'b1;
    #10 a = 1'b0;
    #10 b = 1'b0;
    #10 $finish;
  end
endmodule
"""


def test_icarus_annotation(tmp_path):
    """Icarus takes every IOPATH but skips COND, so the RN rise keeps the model's own delay."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    models = verilog.verilog(LIBERTY)
    records = check(write_sdf(tmp_path, LIBERTY), models)
    (tmp_path / "models.v").write_text(models)
    (tmp_path / "bench.v").write_text(ANNOTATED_BENCH)

    # OpenSTA writes min::max with no typical value, so -Tmax selects the max.
    compiled = tmp_path / "bench.vvp"
    command = ["iverilog", "-g2005", "-gspecify", "-ginterconnect", "-Tmax", "-o", str(compiled),
               str(tmp_path / "bench.v"), str(NETLIST), str(tmp_path / "models.v")]
    subprocess.run(command, capture_output=True, text=True, check=True)
    command = ["vvp", "-n", str(compiled), "-sdf-warn"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert not any("ERROR" in line or "Error" in line for line in lines), lines
    warnings = [line for line in lines if line.startswith("SDF WARNING")]
    assert all(line.endswith(("COND not supported.", "TIMINGCHECK not supported.")) for line in warnings), lines
    assert len([line for line in warnings if line.endswith("COND not supported.")]) == \
        len([record for record in records if record.condition]) == 1, lines

    # Output changes as delays after each step of the bench
    changes = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("y", "q", "qr") and fields[1] in "01":
            changes[(fields[0], fields[1], int(float(fields[2]) // 10) * 10)] = float(fields[2]) % 10
    delay = {(record.instance, record.source, record.condition): record.delays for record in records}
    rn_rise = float(re.search(r"\(posedge RN => \(Q : 1'b1\)\) = ([\d.]+);", models)[1])
    expected = {
        ("y", "0", 20): delay[("u_inv", "A", None)][1][-1],
        ("q", "1", 30): delay[("u_c2", "B", None)][0][-1],
        ("qr", "1", 30): delay[("u_c2r", "B", None)][0][-1],
        ("qr", "0", 40): delay[("u_c2r", "RN", None)][1][-1],
        ("qr", "1", 50): rn_rise,
        ("y", "1", 60): delay[("u_inv", "A", None)][0][-1],
        ("q", "0", 70): delay[("u_c2", "B", None)][1][-1],
        ("qr", "0", 70): delay[("u_c2r", "B", None)][1][-1],
    }
    for key, value in expected.items():
        assert key in changes and abs(changes[key] - value) < 0.0015, (key, changes.get(key), value, lines)
    assert abs(rn_rise - delay[("u_c2r", "RN", "A==1'b1&&B==1'b1")][0][-1]) > 0.01
