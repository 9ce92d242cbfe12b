"""The Verilog model of ocx_hsctl_x1 must open its latch when a full stage drains while the next token waits."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ocelx import libertyfile, verilog
from ocelx.characterise import spice

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "verilog" / "ocelx.v"
LIBERTY = {"tt": ROOT / "lib" / "ocelx_tt_3p30V_25C.lib", "ss": ROOT / "lib" / "ocelx_ss_3p00V_125C.lib"}

# The stage takes a token with data 1 and passes it on, its input side returns to zero over data 0,
# the next request waits, and Aout drains the stage at 100 ns
BENCH = """`timescale 1ns / 1ps
module bench;
  reg Rin = 0, Aout = 0, RN = 0, D = 1;
  wire Ain, Rout, En, Q;
  ocx_hsctl_x1 control (.Rin(Rin), .Aout(Aout), .RN(RN), .Ain(Ain), .Rout(Rout), .En(En));
  ocx_gc2_x1 latch (.A(D), .B(D), .E(En), .Q(Q));

  always @(En) $display("En %b %.3f", En, $realtime);
  always @(Aout) $display("Aout %b %.3f", Aout, $realtime);

  initial begin
    #10 RN = 1;
    #10 Rin = 1;
    #20 Rin = 0;
    D = 0;
    #20 Rin = 1;
    #40 Aout = 1;
    #20 $display("Ain %b Rout %b", Ain, Rout);
    $finish;
  end
endmodule
"""

# The extracted cell in the same sequence, with every input edge at the Liberty's middle slew and
# every output at its middle load. A 10 ps step gives En's high time within 0.1 ps of a 1 ps step.
DECK = """* ocx_hsctl_x1 drains and refills
VDD VDD 0 {vdd}
VSS VSS 0 0
VRN RN 0 PWL(0 0 1n 0 {rn} {vdd})
VRin Rin 0 PWL(0 0 3n 0 {rin_up} {vdd} 13n {vdd} {rin_down} 0 23n 0 {rin_again} {vdd})
VAout Aout 0 PWL(0 0 33n 0 {aout} {vdd})
X1 {ports} ocx_hsctl_x1
CA Ain 0 {load}
CR Rout 0 {load}
CE En 0 {load}
.control
set num_threads=1
tran {step} 40n 0 {step}
meas tran up when v(En)={half} rise=1 td=33n
meas tran down when v(En)={half} fall=1 td=33n
.endc
.end
"""


def refill(lines):
    """Time in ns from Aout rising to En rising, and En's high time after it, from the bench's lines."""
    aout = None
    edges = []
    for line in lines:
        match = re.fullmatch(r"(En|Aout) ([01xz]) (\d+\.\d+)", line)
        if line.startswith(("En ", "Aout ")) and not match:
            raise AssertionError(f"unreadable line from the bench: {line!r}")
        if not match:
            continue
        time = float(match[3])
        if match[1] == "Aout" and match[2] == "1":
            aout = time
        elif match[1] == "En" and aout is not None:
            edges.append((match[2], time))
    if aout is None:
        raise AssertionError("Aout never rose")
    if [level for level, _ in edges[:2]] != ["1", "0"]:
        raise AssertionError(f"En did not rise and fall after Aout: {edges}")
    return edges[0][1] - aout, edges[1][1] - edges[0][1]


def simulate(tmp_path, models):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not installed"
    (tmp_path / "bench.v").write_text(BENCH)
    compiled = tmp_path / "bench.vvp"
    built = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(compiled), str(tmp_path / "bench.v"),
                            str(models)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert "Ain 1 Rout 0" in lines, lines
    return refill(lines)


def width_check(models):
    match = re.search(r"module ocx_gc2_x1 .*?\$width\(posedge E, ([0-9.]+), 0, notifier\);", models.read_text(),
                      re.DOTALL)
    assert match, f"{models}: no width check on E of ocx_gc2_x1"
    return float(match[1])


def arc(cell, output, related, edge):
    """Middle entry of a table of the controller's Liberty, from the group of related without a when."""
    pin = next(pin for pin in cell.children("pin") if pin.name == output)
    groups = [timing for timing in pin.children("timing")
              if timing.attributes.get("related_pin") == related and "when" not in timing.attributes
              and timing.children(f"cell_{edge}")]
    assert len(groups) == 1, f"{output} from {related}: {len(groups)} groups with cell_{edge}"
    index_1, index_2, rows = libertyfile.table(groups[0].child(f"cell_{edge}"))
    return index_1[len(index_1) // 2], index_2[len(index_2) // 2], rows[len(rows) // 2][len(rows[0]) // 2]


def controller(corner):
    library = libertyfile.read(LIBERTY[corner])
    return next(cell for cell in library.children("cell") if cell.name == "ocx_hsctl_x1")


def circuit(corner, tmp_path, step="10p"):
    """En's high time in ns of the extracted cell in the refill, at the Liberty's middle slew and load."""
    slew, load, _ = arc(controller(corner), "En", "Aout", "rise")
    ramp = slew / 0.8
    settings = spice.corners()[corner]
    netlist = spice.extracted("ocx_hsctl_x1")
    text = spice.header(settings, netlists=[netlist]) + DECK.format(
        vdd=settings.vdd, half=settings.vdd / 2, load=f"{load}p", ports=" ".join(spice.ports(netlist, "ocx_hsctl_x1")),
        rn=f"{1 + ramp}n", rin_up=f"{3 + ramp}n", rin_down=f"{13 + ramp}n", rin_again=f"{23 + ramp}n",
        aout=f"{33 + ramp}n", step=step)
    log = spice.run(text, tmp_path, "refill")
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] in ("up", "down") and fields[1] == "=":
            found[fields[0]] = float(fields[2])
    assert set(found) == {"up", "down"}, f"measures missing from the log: {sorted({'up', 'down'} - set(found))}"
    return (found["down"] - found["up"]) * 1e9


def test_committed_model_holds_the_latch_open(tmp_path):
    # A's C-element sees En rise after the refill's Aout to Ain less its Aout to En, and En falls
    # one NOR delay after A, the Rin to En fall less the Rin to Ain rise
    cell = controller("tt")
    opening = arc(cell, "En", "Aout", "rise")[2]
    expected = (arc(cell, "Ain", "Aout", "rise")[2] - opening
                + arc(cell, "En", "Rin", "fall")[2] - arc(cell, "Ain", "Rin", "rise")[2])
    rise, width = simulate(tmp_path, MODELS)
    assert rise == pytest.approx(opening, abs=0.001)
    assert width == pytest.approx(expected, abs=0.002)

    # Shorter than the latch needs, so a simulator that runs timing checks reports it
    assert width < width_check(MODELS)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_refill_no_longer_than_the_circuit(corner, tmp_path):
    models = tmp_path / "ocelx.v"
    models.write_text(verilog.verilog(LIBERTY[corner]))
    _, width = simulate(tmp_path, models)
    measured = circuit(corner, tmp_path / "spice")
    assert 0.9 * measured <= width <= measured, (width, measured)


@pytest.mark.parametrize("lines, message", [
    (["Aout 1 100.000", "En 1 101.723"], "did not rise and fall"),
    (["En 1 101.723", "En 0 101.723"], "Aout never rose"),
    (["Aout 1 100.000", "En 1 101.723", "En 0 10l.9"], "unreadable"),
    (["Aout 1 100.000", "En 0 101.723", "En 1 102.000"], "did not rise and fall"),
])
def test_garbled_bench_output_fails(lines, message):
    with pytest.raises(AssertionError, match=message):
        refill(lines)


def test_refill_reads_rise_and_width():
    rise, width = refill(["En 1 0.000", "Aout 0 0.000", "Aout 1 100.000", "En 1 101.723", "En 0 102.541"])
    assert rise == pytest.approx(1.723) and width == pytest.approx(0.818)
