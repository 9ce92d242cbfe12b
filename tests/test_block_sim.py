"""Gate-level simulation of the release 1 block."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "block" / "bench.v"
NETLIST = ROOT / "block" / "ocelx_pipe.v"
MODELS = ROOT / "verilog" / "ocelx.v"


def simulate(tmp_path, netlist=NETLIST, parameters=()):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not installed"
    compiled = tmp_path / "bench.vvp"

    # Without -gspecify iverilog drops the cells' specify delays and every cell switches at once.
    command = ["iverilog", "-g2005", "-gspecify", "-o", str(compiled)]
    command += [f"-Pbench.{name}={value}" for name, value in parameters]
    command += [str(BENCH), str(netlist), str(MODELS)]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    if result.returncode != 0:
        return result.returncode, (result.stdout + result.stderr).splitlines()

    result = subprocess.run(["vvp", "-n", str(compiled)], cwd=tmp_path, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def test_pipeline_passes(tmp_path):
    code, lines = simulate(tmp_path)
    assert code == 0, lines
    assert "handshakes left=16 right=16 expected=16" in lines, lines
    assert "PASS" in lines and "FAIL" not in lines, lines


@pytest.mark.parametrize("old, new, message", [
    ("ocx_inv_x1 u_aout_n (.A(aout), .Y(aout_n));", "assign aout_n = aout;", "timeout waiting for rout=1"),
    # rout then follows j alone, so it breaks the order at one edge or the other, as the delays fall
    ("(.A(j), .B(aout_n)", "(.A(j), .B(j)", ("violation: rout=0 with aout=0", "violation: rout=1 with aout=1")),
    ("assign ain = s1_fork;", "assign ain = j_n;", "violation: ain=1 with rin=0"),
    # A stage that reset never reaches stays unknown, which models that start at 0 would hide.
    ("u_s2a (.A(s1_fork), .B(s3_n), .RN(rn)", "u_s2a (.A(s1_fork), .B(s3_n), .RN(hi)", "violation: rout=x with aout=0"),
    ("u_s1 (.A(rin), .B(j_n), .RN(rn)", "u_s1 (.A(rin), .B(j_n), .RN(hi)", "violation: ain=x rout=0 in reset"),
    # A latch that never closes passes the data change through to dout
    ("u_latch (.A(din), .B(din), .E(open)", "u_latch (.A(din), .B(din), .E(hi)", "violation: dout="),
])
def test_mutated_netlist_fails(tmp_path, old, new, message):
    text = NETLIST.read_text()
    assert text.count(old) == 1
    netlist = tmp_path / "ocelx_pipe.v"
    netlist.write_text(text.replace(old, new))

    code, lines = simulate(tmp_path, netlist)
    assert code == 0 and "FAIL" in lines and "PASS" not in lines, lines
    assert any(line.startswith(message) for line in lines), lines


def test_tokens_past_run_bound_fail(tmp_path):
    # 122 is the least count whose right-side delays alone, 2 * 4.1 ns each, exceed the 1000 ns run.
    code, lines = simulate(tmp_path, parameters=[("TOKENS", 122)])
    assert code == 0 and "FAIL" in lines and "PASS" not in lines, lines
    assert any(line.startswith("timeout: run not finished") for line in lines), lines


def test_missing_netlist_fails(tmp_path):
    code, lines = simulate(tmp_path, tmp_path / "absent.v")
    assert code != 0 and "PASS" not in lines, lines
