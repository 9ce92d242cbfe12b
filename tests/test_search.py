"""The bracketed searches inside ngspice, on trials that need no circuit."""

import pytest

from ocelx.characterise import bisect, spice

BOUNDS = (-2e-9, 2e-9)
R = bisect.RESOLUTION


def threshold(boundary, sense="ge"):
    """A trial that works at and above the boundary, counting its runs."""
    return lambda value: ["let trials = trials + 1", f"let works = ({value}) {sense} {boundary:.12g}"]


def searched(tmp_path, boundary, near=None, guess=0.0, sense="ge", bounds=BOUNDS):
    # ngspice in batch mode exits with 1 unless some analysis ran, so an operating point ends the deck
    lines = ["* search", "V1 a 0 1", "R1 a 0 1k", ".control", *bisect.SETUP, "let trials = 0", f"let guess = {guess:.12g}"]
    lines += bisect.search("s", bounds, threshold(boundary, sense), ("guess", near) if near else None)
    lines += ["echo trials $&trials >> trials.txt", "op", ".endc", ".end", ""]
    result = tmp_path / "result.txt"
    result.unlink(missing_ok=True)
    spice.run("\n".join(lines), tmp_path, "search")
    trials = int(float((tmp_path / "trials.txt").read_text().split()[-1]))
    return result.read_text(), trials


def bracket(text):
    fields = text.split()
    return float(fields[3]), float(fields[4])


def test_search_from_the_bounds_stops_at_exactly_its_resolution(tmp_path):
    text, trials = searched(tmp_path, 0.7654321e-9)
    low, high = bracket(text)
    assert high - low == pytest.approx(R, rel=0.02)
    assert low < 0.7654321e-9 <= high
    assert bisect.boundaries(text, ["s"], "case")["s"] == high
    assert trials == 2 + 12


def test_search_about_a_good_guess_needs_fewer_trials(tmp_path):
    text, trials = searched(tmp_path, 0.7654321e-9, near=64 * R, guess=0.75e-9)
    low, high = bracket(text)
    assert high - low == pytest.approx(R, rel=0.02) and low < 0.7654321e-9 <= high
    assert trials == 2 + 7


@pytest.mark.parametrize("boundary", [-1.2345e-9, 1.7654e-9])
def test_bracket_with_both_ends_alike_moves_until_they_differ(tmp_path, boundary):
    # Both ends work below the guess and both fail above it, so the bracket moves down or up
    text, trials = searched(tmp_path, boundary, near=64 * R, guess=0.5e-9)
    low, high = bracket(text)
    assert high - low <= 1.05 * R and low < boundary <= high
    assert bisect.boundaries(text, ["s"], "case")["s"] == pytest.approx(boundary, abs=R)
    assert trials < 2 + 12 + 6


@pytest.mark.parametrize("boundary", [-3e-9, 3e-9])
def test_bracket_that_cannot_be_proven_within_the_bounds_fails(tmp_path, boundary):
    text, _ = searched(tmp_path, boundary, near=64 * R, guess=0.5e-9)
    with pytest.raises(spice.SpiceError, match="does not hold the boundary"):
        bisect.boundaries(text, ["s"], "case")


def test_bracket_that_works_only_below_fails(tmp_path):
    text, _ = searched(tmp_path, 0.5e-9, sense="le")
    with pytest.raises(spice.SpiceError, match="does not hold the boundary"):
        bisect.boundaries(text, ["s"], "case")


def test_search_left_wider_than_its_resolution_fails():
    with pytest.raises(spice.SpiceError, match="stopped at"):
        bisect.boundaries("s 0 1 1.0e-9 1.0011e-9\n", ["s"], "case")
    assert bisect.boundaries("s 0 1 1.0e-9 1.0009e-9\n", ["s"], "case")["s"] == 1.0009e-9
