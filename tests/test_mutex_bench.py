"""The mutex bench: its step and length, and its rows at ss, which signoff run leaves out."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mutex.sp"
LIMITS = ROOT / "signoff" / "ocelx.limits.toml"
FOLDER = ROOT / "build" / "mutex_step"
SKEWS = "0,2p,-2p,50p"
RUNS = {"tt": 3, "ss": 0}
SETTINGS = re.compile(r"^(\.param .*)\bstep=10p stop=6n$", re.M)
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)$", re.M)


def finer_deck():
    text = DECK.read_text()
    finer, count = SETTINGS.subn(r"\1step=5p stop=12n", text)
    if count != 1:
        raise AssertionError(f"{DECK}: no single .param line with step=10p stop=6n")
    return finer


def figures(folder):
    """glitch_pct, filter_pct and grants of every run under a bench's folder, by run name."""
    runs = {}
    for log in sorted(folder.glob("*/run.log")):
        found = dict(FIGURE.findall(log.read_text()))
        try:
            runs[log.parent.name] = {name: float(found[name]) for name in ("glitch_pct", "filter_pct", "grants")}
        except (KeyError, ValueError) as error:
            raise AssertionError(f"{log}: no figure {error}") from None
    if not runs:
        raise AssertionError(f"{folder}: no runs")
    return runs


def simulate(config, bench, runs_by_corner=RUNS, skews=SKEWS):
    """Every run at each corner. Each call of signoff sim empties the bench's folder first."""
    runs = {}
    for corner, samples in runs_by_corner.items():
        subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
                        "--samples", str(samples), "--at", f"skew={skews}"],
                       cwd=ROOT, check=True, capture_output=True, text=True)
        runs.update(figures(ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / bench))
    return runs


def mutex_rows(path=LIMITS):
    """The specification's rows of the mutex bench, as (figure, least, greatest, skews)."""
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", [])
            if str(row.get("figure", "")).startswith("mutex.")]
    if not rows:
        raise AssertionError(f"{path}: no row of the mutex bench")
    return [(row["figure"].split(".", 1)[1], row.get("min"), row.get("max"), tuple(row["at"]["skew"]))
            for row in rows]


def judged(runs, rows):
    """Every figure of every run that breaks its row's limit."""
    misses = []
    for run, found in runs.items():
        for figure, least, greatest, _ in rows:
            if figure not in found:
                raise AssertionError(f"{run}: no figure {figure}")
            value = found[figure]
            if (least is not None and value < least) or (greatest is not None and value > greatest):
                misses.append(f"{run} {figure} = {value}, limits {least} to {greatest}")
    return misses


def compare(coarse, fine):
    """Differences of over 1 % of VDD, or in the grant count, between runs of the same name."""
    if sorted(coarse) != sorted(fine):
        return [f"runs differ: {sorted(coarse)} and {sorted(fine)}"]
    misses = []
    for run, figures_coarse in coarse.items():
        for name, value in figures_coarse.items():
            allowed = 0 if name == "grants" else 1.0
            if abs(value - fine[run][name]) > allowed:
                misses.append(f"{run} {name}: {value} at 10 ps over 6 ns, {fine[run][name]} at 5 ps over 12 ns")
    return misses


def test_settings_line_is_found():
    assert "step=5p stop=12n" in finer_deck()


def test_settings_line_missing_fails(tmp_path, monkeypatch):
    deck = tmp_path / "mutex.sp"
    deck.write_text(DECK.read_text().replace("step=10p", "step=20p"))
    monkeypatch.setattr(sys.modules[__name__], "DECK", deck)
    with pytest.raises(AssertionError, match="no single .param line"):
        finer_deck()


def test_missing_figure_fails(tmp_path):
    (tmp_path / "tt_skew_0").mkdir()
    (tmp_path / "tt_skew_0" / "run.log").write_text("glitch_pct = 0.1\ngrants = 1\n")
    with pytest.raises(AssertionError, match="no figure 'filter_pct'"):
        figures(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(AssertionError, match="no runs"):
        figures(tmp_path)


def test_compare_finds_differences_both_ways():
    base = {"glitch_pct": 0.1, "filter_pct": 0.5, "grants": 1.0}
    assert compare({"a": base}, {"a": base}) == []
    for higher, lower in ((1.6, 0.5), (0.5, 1.6)):
        assert len(compare({"a": dict(base, filter_pct=higher)}, {"a": dict(base, filter_pct=lower)})) == 1
    assert compare({"a": dict(base, filter_pct=1.4)}, {"a": base}) == []
    assert len(compare({"a": base}, {"a": dict(base, grants=2.0)})) == 1
    assert len(compare({"a": base}, {"b": base})) == 1


def test_half_step_and_twice_length_agree():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "mutex_fine.sp").write_text(finer_deck())
    config = FOLDER / "step.toml"
    config.write_text('include = "signoff/ocelx.toml"\n\n[[bench]]\nname = "mutex_fine"\n'
                      'deck = "build/mutex_step/mutex_fine.sp"\n')
    coarse = simulate(config, "mutex")
    fine = simulate(config, "mutex_fine")
    assert len(coarse) == 4 * (RUNS["tt"] + 1)
    assert compare(coarse, fine) == []


ROWS = [("glitch_pct", None, 10, ("0",)), ("filter_pct", None, 10, ("0",)), ("grants", 1, 1, ("0",))]


def test_limits_are_the_specifications():
    rows = mutex_rows()
    assert {figure for figure, *_ in rows} == {"glitch_pct", "filter_pct", "grants"}
    assert all(skews == ("0", "2p", "-2p", "50p") for *_, skews in rows)


def test_limits_file_without_mutex_rows_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nfigure = "other.figure"\nmax = 1\n')
    with pytest.raises(AssertionError, match="no row of the mutex bench"):
        mutex_rows(limits)


def test_judge_finds_a_figure_just_past_each_limit():
    good = {"glitch_pct": 10.0, "filter_pct": 10.0, "grants": 1.0}
    assert judged({"a": good}, ROWS) == []
    for figure, value in (("glitch_pct", 10.01), ("filter_pct", 10.01), ("grants", 0.0), ("grants", 2.0)):
        assert len(judged({"a": dict(good, **{figure: value})}, ROWS)) == 1
    with pytest.raises(AssertionError, match="no figure grants"):
        judged({"a": {"glitch_pct": 0.1, "filter_pct": 0.1}}, ROWS)


# signoff run judges the rows on the mismatch samples at tt alone, so the nominal cell at ss is
# held to the same limits here
def test_rows_hold_at_ss():
    rows = mutex_rows()
    skews = ",".join(sorted({skew for *_, row_skews in rows for skew in row_skews}))
    runs = simulate(ROOT / "signoff" / "ocelx.toml", "mutex", {"ss": 0}, skews)
    assert len(runs) == len(skews.split(","))
    assert judged(runs, rows) == []
