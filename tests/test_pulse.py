"""RN pulse width of ocx_c2r_x1: the search, the figure's pick, and the bench that holds it."""

import pytest

from benches import pulse as bench
from ocelx.characterise import bisect, pulse, spice

LINES = {"a1b0": ("1", "1"), "a0b1": ("1", "1"), "a1b1": ("1", "0")}


def canned(results):
    return "".join(f"{name} longer {longer}\n{name} shorter {shorter}\n" for name, (longer, shorter) in results.items())


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_figure_holds_at_the_largest_load(corner):
    bench.hold(corner)


def test_widest_keeps_the_greatest_in_both_orders():
    assert pulse.widest([1.19, 2.23, 1.14]) == 2.23
    assert pulse.widest([2.23, 1.19, 1.14]) == 2.23


def test_bracket_that_never_resets_fails():
    names = [pulse.search_name(state, index) for state in pulse.STATES for index in (0, 1)]
    text = "".join(f"{name} 0 1 1e-9 1.0005e-9\n" for name in names)
    bisect.boundaries(text, names, "case")
    with pytest.raises(spice.SpiceError):
        bisect.boundaries(text.replace("a1b1_load1 0 1", "a1b1_load1 0 0"), names, "case")


def test_missing_search_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    with pytest.raises(spice.SpiceError):
        pulse.characterise("tt", tmp_path)


def test_bench_accepts_a_tight_figure():
    bench.judge(canned(LINES))


def test_bench_refuses_a_longer_pulse_that_fails():
    with pytest.raises(bench.PulseError):
        bench.judge(canned({**LINES, "a0b1": ("0", "0")}))


def test_bench_refuses_a_loose_figure():
    with pytest.raises(bench.PulseError):
        bench.judge(canned({name: ("1", "1") for name in LINES}))


def test_bench_refuses_missing_and_garbled_results():
    with pytest.raises(bench.PulseError):
        bench.judge(canned({"a1b0": ("1", "1"), "a1b1": ("1", "0")}))
    with pytest.raises(bench.PulseError):
        bench.judge(canned(LINES).replace("a1b1 shorter 0", "a1b1 shorter nan"))
