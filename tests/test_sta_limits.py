"""Load and slew limits of the committed Liberty as OpenSTA applies them to a small netlist."""

import shutil
import subprocess
from pathlib import Path

import pytest

from ocelx import libertyfile

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "sta" / "inverter.v"
LIBRARIES = sorted((ROOT / "lib").glob("*.lib"))


def checks(tmp_path, library, load, slew=3.2):
    """OpenSTA's capacitance and slew reports. The verbose form is read, because -violators
    leaves out a violation whose slack rounds to zero in the report's two digits."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "limits.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {NETLIST}\nlink_design inverter\n"
                      f"set_load {load} [get_ports y]\nset_input_transition {slew} [get_ports a]\n"
                      "report_check_types -max_capacitance -verbose\n"
                      "report_check_types -max_slew -verbose\nputs checked\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0 and "checked" in result.stdout, result.stdout + result.stderr
    capacitance, _, slew = result.stdout.partition("max slew")
    if "max capacitance" not in capacitance or "Slack" not in slew:
        raise AssertionError(f"OpenSTA reported no capacitance or slew check:\n{result.stdout}")
    return capacitance.split("max capacitance", 1)[1], slew


def limit(library):
    return libertyfile.read(library).child("cell", "ocx_inv_x1").child("pin", "Y").number("max_capacitance")


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.name)
def test_heavy_load_breaks_the_capacitance_limit(tmp_path, library):
    capacitance, _ = checks(tmp_path, library, 0.2)
    assert "VIOLATED" in capacitance, capacitance


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.name)
def test_load_at_the_limit_breaks_nothing(tmp_path, library):
    capacitance, slew = checks(tmp_path, library, limit(library))
    assert "MET" in capacitance and "VIOLATED" not in capacitance, capacitance
    assert "MET" in slew and "VIOLATED" not in slew, slew


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.name)
def test_load_just_past_the_limit_breaks_it(tmp_path, library):
    capacitance, _ = checks(tmp_path, library, limit(library) + 0.00001)
    assert "VIOLATED" in capacitance, capacitance
