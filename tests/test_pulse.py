"""Pulse widths of RN on ocx_c2r_x1 and E on ocx_gc2_x1: the search, the figure's pick, and the bench that holds it."""

import pytest

from benches import pulse as bench
from ocelx.characterise import bisect, pulse, spice

LINES = {"a1b0": ("1", "1"), "a0b1": ("1", "1"), "a1b1": ("1", "0")}
ENABLE_LINES = {"a1b1": ("1", "1"), "a0b0": ("1", "0")}
SPECS = {"RN": (pulse.RESET, LINES), "E": (pulse.ENABLE, ENABLE_LINES)}


def canned(results):
    return "".join(f"{name} longer {longer}\n{name} shorter {shorter}\n" for name, (longer, shorter) in results.items())


@pytest.mark.parametrize("pin", SPECS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_figure_holds_at_the_largest_load(corner, pin):
    bench.hold(corner, SPECS[pin][0])


def test_widest_keeps_the_greatest_in_both_orders():
    assert pulse.widest([1.19, 2.23, 1.14]) == 2.23
    assert pulse.widest([2.23, 1.19, 1.14]) == 2.23


def test_bracket_that_never_resets_fails():
    names = [pulse.search_name(state, index) for state in pulse.STATES for index in (0, 1)]
    text = "".join(f"{name} 0 1 1e-9 1.0005e-9\n" for name in names)
    bisect.boundaries(text, names, "case")
    with pytest.raises(spice.SpiceError):
        bisect.boundaries(text.replace("a1b1_load1 0 1", "a1b1_load1 0 0"), names, "case")


@pytest.mark.parametrize("pin", SPECS)
def test_missing_search_result_fails(tmp_path, monkeypatch, pin):
    spec = SPECS[pin][0]
    netlist = tmp_path / f"{spec.cell}.spice"
    netlist.write_text(f".subckt {spec.cell} A B {spec.pin} Q VDD VSS\n.ends\n")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(spice, "extracted", lambda cell: netlist)
    with pytest.raises(spice.SpiceError):
        pulse.characterise("tt", tmp_path, spec=spec)


def test_every_case_writes_the_state_that_the_pulse_must_change():
    for case in pulse.RESET.cases:
        assert (case.start, case.write, case.target) == ({"A": 0, "B": 0}, {"A": 1, "B": 1}, 0)
        assert case.expected == case.state["A"] * case.state["B"]
    for case in pulse.ENABLE.cases:
        level = case.state["A"]
        assert case.state == {"A": level, "B": level}
        assert case.start == case.write == {"A": 1 - level, "B": 1 - level}
        assert case.target == case.expected == level
    assert (pulse.RESET.level, pulse.RESET.idle, pulse.ENABLE.level, pulse.ENABLE.idle) == ("low", 1, "high", 0)


def test_enable_deck_pulses_e_high_after_writing_the_old_state(tmp_path):
    netlist = tmp_path / "ocx_gc2_x1.spice"
    netlist.write_text(".subckt ocx_gc2_x1 A B E Q VDD VSS\n.ends\n")
    text = pulse.deck(spice.Corner("tt", "mos_tt", 3.3, 25.0), netlist, spec=pulse.ENABLE)
    assert ("VE e 0 PWL(0 {vdd} 1e-10 {vdd} 2.25e-10 0 {start - ramp/2} 0 {start + ramp/2} {vdd}"
            " {start - ramp/2 + width} {vdd} {start + ramp/2 + width} 0)" in text)
    for load in pulse.PULSE_LOADS:
        assert f"alterparam start={pulse.timing(load)[1]:.10g}" in text
    assert "X1 a b e q vdd vss ocx_gc2_x1" in text
    assert text.count("let target = 1") == 2 and text.count("let target = 0") == 1 + 2
    assert "alterparam start_a=0.0" in text and "alterparam start_a=3.3" in text


@pytest.mark.parametrize("pin", SPECS)
def test_bench_accepts_a_tight_figure(pin):
    spec, lines = SPECS[pin]
    bench.judge(canned(lines), spec)


@pytest.mark.parametrize("pin", SPECS)
def test_bench_refuses_a_longer_pulse_that_fails(pin):
    spec, lines = SPECS[pin]
    with pytest.raises(bench.PulseError):
        bench.judge(canned({**lines, next(iter(lines)): ("0", "0")}), spec)


@pytest.mark.parametrize("pin", SPECS)
def test_bench_refuses_a_loose_figure(pin):
    spec, lines = SPECS[pin]
    with pytest.raises(bench.PulseError):
        bench.judge(canned({name: ("1", "1") for name in lines}), spec)


def test_bench_refuses_missing_and_garbled_results():
    with pytest.raises(bench.PulseError):
        bench.judge(canned({"a1b0": ("1", "1"), "a1b1": ("1", "0")}))
    with pytest.raises(bench.PulseError):
        bench.judge(canned(LINES).replace("a1b1 shorter 0", "a1b1 shorter nan"))
    with pytest.raises(bench.PulseError):
        bench.judge(canned({"a1b1": ("1", "0")}), pulse.ENABLE)
    with pytest.raises(bench.PulseError):
        bench.judge(canned(LINES), pulse.ENABLE)


def test_figure_is_read_at_the_pulse_level(tmp_path, monkeypatch):
    path = tmp_path / "case.lib"
    path.write_text("""library (case) {
  cell (ocx_gc2_x1) {
    pin (E) {
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("1.25"); }
      }
    }
  }
}
""")
    assert bench.figure(path, pulse.ENABLE) == 1.25
    path.write_text(path.read_text().replace("rise_constraint", "fall_constraint"))
    with pytest.raises(bench.PulseError, match="0 high pulse widths"):
        bench.figure(path, pulse.ENABLE)
