"""Liberty transitions at points where the tables went wrong, against benches of our own at a 1 ps step."""

import pytest

from ocelx import libertyfile
from ocelx.characterise import spice

LIBERTY = {"tt": spice.ROOT / "lib" / "ocelx_tt_3p30V_25C.lib", "ss": spice.ROOT / "lib" / "ocelx_ss_3p00V_125C.lib"}
FINE = 1e-12

# Set-up edges take 0.1 ns, and every edge settles well inside a gap after its ramp
SETUP_SLEW = 0.1e-9
GAP = 5e-9


def within(found, reference):
    """The sign-off's tolerance of a table entry, 5 % or 2 ps, whichever is wider."""
    return abs(found - reference) <= max(0.05 * abs(reference), 2e-12)


def entry(corner, cell, output, related, kind, slew, load, timing_type=None):
    """One grid entry of a Liberty table, at a slew and load of the grid itself."""
    library = libertyfile.read(LIBERTY[corner])
    pin = next(pin for cell_group in library.children("cell") if cell_group.name == cell
               for pin in cell_group.children("pin") if pin.name == output)
    groups = [timing for timing in pin.children("timing")
              if timing.attributes.get("related_pin") == related and timing.children(kind)
              and (timing_type is None or timing.attributes.get("timing_type") == timing_type)]
    assert len(groups) == 1, f"{cell} {output} from {related}: {len(groups)} groups with {kind}"
    index_1, index_2, rows = libertyfile.table(groups[0].child(kind))
    return rows[index_1.index(slew)][index_2.index(load)] * 1e-9


def bench(cell, corner, start, edges, load, watch, rising, folder):
    """Transition of output watch on the last of edges, and every output's level before that edge.

    start gives each input's level, and edges are (pin, level, slew in s), each a gap after the ramp
    before it. The slew is the 10 to 90 % time of a straight ramp.
    """
    settings = spice.corners()[corner]
    netlist = spice.extracted(cell)
    ports = spice.ports(netlist, cell)
    outputs = [port for port in ports if port.lower() not in {pin.lower() for pin in start} | {"vdd", "vss"}]
    waves = {pin: [(0.0, level)] for pin, level in start.items()}
    time = last = GAP
    for pin, level, slew in edges:
        last = time
        time += slew / 0.8
        waves[pin] += [(last, 1 - level), (time, level)]
        time += GAP

    lines = [f"* {cell} at {corner}", spice.header(settings, netlists=[netlist]), "VDD vdd 0 " + str(settings.vdd),
             "VSS vss 0 0"]
    for pin, corners in waves.items():
        points = " ".join(f"{moment:.6g} {level * settings.vdd:.4g}" for moment, level in corners)
        lines.append(f"V{pin} {pin.lower()} 0 PWL({points})")
    lines.append(f"X1 {' '.join(port.lower() for port in ports)} {cell}")
    lines += [f"C{output} {output.lower()} 0 {load}p" for output in outputs]
    high, low = 0.9 * settings.vdd, 0.1 * settings.vdd
    lines += [".control", "set num_threads=1", f"tran 1p {time:.6g} 0 {FINE:.3g}"]
    for output in outputs:
        lines.append(f"meas tran before_{output.lower()} find v({output.lower()}) at={last:.6g}")
    first, second, sense = (low, high, "rise") if rising else (high, low, "fall")
    lines += [f"meas tran transition trig v({watch.lower()}) val={first:.4g} td={last:.6g} {sense}=1 "
              f"targ v({watch.lower()}) val={second:.4g} td={last:.6g} {sense}=1", ".endc", ".end", ""]
    log = spice.run("\n".join(lines), folder, "bench")
    found = measures(log, {"transition"} | {f"before_{output.lower()}" for output in outputs})
    return found["transition"], {output: round(found[f"before_{output.lower()}"] / settings.vdd) for output in outputs}


def measures(log, names):
    """The named measures that ngspice printed, each a number."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] in names and fields[1] == "=":
            try:
                found[fields[0]] = float(fields[2])
            except ValueError:
                continue
    assert names <= set(found), f"measures missing from the log: {sorted(names - set(found))}"
    return found


# Tolerance

@pytest.mark.parametrize("found, reference, inside", [
    (104.9e-12, 100e-12, True),
    (105.1e-12, 100e-12, False),
    (94.9e-12, 100e-12, False),
    (11.9e-12, 10e-12, True),
    (12.1e-12, 10e-12, False),
    (7.9e-12, 10e-12, False),
])
def test_tolerance_is_five_percent_or_two_picoseconds(found, reference, inside):
    assert within(found, reference) == inside


def test_measures_are_read_from_the_log():
    log = "transition          =  3.620000e-10 targ=  3.1e-08 trig=  3.08e-08\nbefore_ain          =  3.300000e+00\n"
    assert measures(log, {"transition", "before_ain"}) == {"transition": 3.62e-10, "before_ain": 3.3}


@pytest.mark.parametrize("log", [
    "before_ain          =  3.300000e+00\n",
    "transition          =  3.62O000e-10\nbefore_ain          =  3.300000e+00\n",
    "",
])
def test_missing_or_garbled_measure_fails(log):
    with pytest.raises(AssertionError, match="transition"):
        measures(log, {"transition", "before_ain"})


# Fastest, lightest point of the single-stage cells

@pytest.mark.parametrize("cell, input_rising, output_rising", [
    ("ocx_inv_x1", True, False),
    ("ocx_inv_x1", False, True),
    ("ocx_buf_x2", True, True),
    ("ocx_buf_x2", False, False),
])
def test_fastest_lightest_transition_against_a_fine_step(cell, input_rising, output_rising, tmp_path):
    slew, load = 0.05, 0.001
    edges = [("A", 1, slew * 1e-9)] if input_rising else [("A", 1, SETUP_SLEW), ("A", 0, slew * 1e-9)]
    fine, _ = bench(cell, "tt", {"A": 0}, edges, load, "Y", output_rising, tmp_path)
    kind = "rise_transition" if output_rising else "fall_transition"
    table = entry("tt", cell, "Y", "A", kind, slew, load)
    assert within(table, fine), (table, fine)


# Clear of the controller over a token that waits for the consumer

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_clear_over_a_waiting_token_against_a_fine_step(corner, tmp_path):
    slew, load = 3.2, 0.001

    # The consumer holds Aout high from the first token while the producer has sent a second
    walk = [("RN", 1, SETUP_SLEW), ("Rin", 1, SETUP_SLEW), ("Rin", 0, SETUP_SLEW), ("Aout", 1, SETUP_SLEW),
            ("Rin", 1, SETUP_SLEW), ("Rin", 0, SETUP_SLEW), ("RN", 0, slew * 1e-9)]
    fine, levels = bench("ocx_hsctl_x1", corner, {"Rin": 0, "Aout": 0, "RN": 0}, walk, load, "Ain", False,
                          tmp_path)
    assert levels == {"Ain": 1, "Rout": 0, "En": 0}
    table = entry(corner, "ocx_hsctl_x1", "Ain", "RN", "fall_transition", slew, load, "clear")
    assert within(table, fine), (table, fine)
