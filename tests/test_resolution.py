"""Metastability bench of ocx_mutex_x1: the fit of tau, the judging of runs and the written summary."""

import math
from pathlib import Path

import pytest

from benches import resolution as bench
from benches.resolution import Fit, ResolutionError
from ocelx import datasheet
from ocelx.characterise import measure, spice

CASES = spice.ROOT / "tests" / "cases" / "resolution"
VDD = 3.3
TAU = 120e-12
T0 = -2.0e-9


def curve(tau=TAU, t0=T0, knee=1e-12, bend=0.4, ripple=0.0):
    """Delays at the bench's offsets: log-linear up to the knee, bending away from the line above it.

    ripple adds an alternating error of that fraction of tau.
    """
    points = []
    for index, offset in enumerate(sorted(bench.OFFSETS)):
        delay = t0 - tau * math.log(offset) + (-1) ** index * ripple * tau
        if offset > knee:
            delay -= bend * tau * (offset / knee - 1) ** 0.5
        points.append((offset, delay))
    return points


# Fit

def test_fit_recovers_a_known_tau_within_1_percent():
    found = bench.fit(curve(ripple=0.003))
    assert found.tau == pytest.approx(TAU, rel=0.01)
    assert (found.low, found.high, found.points) == (min(bench.OFFSETS), 1e-12, 7)


def test_fit_keeps_the_bent_points_out():
    exact = bench.fit(curve())
    assert exact.tau == pytest.approx(TAU, rel=1e-9)
    assert exact.t0 == pytest.approx(T0, rel=1e-9)
    assert exact.high == 1e-12


def test_fit_gives_the_same_tau_in_both_orders():
    points = curve(ripple=0.003)
    forward, backward = bench.fit(points), bench.fit(list(reversed(points)))
    assert forward == backward


def test_fit_takes_four_points_and_refuses_three():
    points = curve()[:4]
    assert bench.fit(points).tau == pytest.approx(TAU, rel=1e-9)
    with pytest.raises(ResolutionError, match="3 points"):
        bench.fit(points[:3])


def bent_last(bend, count=5):
    """count exact points with the last one moved by bend times tau."""
    points = curve()[:count]
    offset, delay = points[-1]
    return points[:-1] + [(offset, delay + bend * TAU)]


def limit_bend():
    """The bend of the last point at which its run's largest residual is exactly LINEARITY of its tau."""
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        tau, _, residual = bench.line(bent_last(middle))
        low, high = (middle, high) if residual <= bench.LINEARITY * tau else (low, middle)
    return low


def test_fit_keeps_a_point_just_inside_the_linearity_limit():
    assert bench.fit(bent_last(limit_bend() * 0.99)).points == 5


def test_fit_drops_a_point_just_past_the_linearity_limit():
    found = bench.fit(bent_last(limit_bend() * 1.01))
    assert found.points == 4
    assert found.high == sorted(bench.OFFSETS)[3]


def test_fit_of_equally_long_runs_keeps_the_smallest_offsets():
    points = curve()[:4] + [(offset, delay + 50e-12) for offset, delay in curve()[4:8]]
    found = bench.fit(points)
    assert (found.low, found.points) == (min(bench.OFFSETS), 4)


def test_fit_fails_where_nothing_is_log_linear():
    points = curve(knee=1.0, ripple=0.05)
    with pytest.raises(ResolutionError, match="lie on a line"):
        bench.fit(points)


def test_fit_fails_where_delay_falls_with_smaller_offsets():
    points = [(offset, T0 + TAU * math.log(offset)) for offset in bench.OFFSETS]
    with pytest.raises(ResolutionError):
        bench.fit(points)


@pytest.mark.parametrize("offset", [0.0, -10e-15])
def test_fit_fails_on_an_offset_that_is_not_positive(offset):
    with pytest.raises(ResolutionError, match="not positive"):
        bench.fit(curve()[:5] + [(offset, 2e-9)])


@pytest.mark.parametrize("point", [
    ("10f", 2e-9),
    (10e-15, None),
    (10e-15, math.nan),
    (math.inf, 2e-9),
    (True, 2e-9),
    (10e-15,),
    (10e-15, 2e-9, 0.0),
    10e-15,
])
def test_fit_fails_on_a_garbled_point(point):
    with pytest.raises(ResolutionError):
        bench.fit(curve()[:5] + [point])


@pytest.mark.parametrize("points", [None, []])
def test_fit_fails_without_points(points):
    with pytest.raises(ResolutionError):
        bench.fit(points)


def test_fit_fails_on_a_repeated_offset():
    points = curve()[:5]
    with pytest.raises(ResolutionError, match="share an offset"):
        bench.fit(points + [(points[0][0], points[0][1] + 1e-12)])


def test_slowest_takes_the_greater_tau_in_both_orders():
    short, long = Fit(100e-12, T0, 10e-15, 1e-12, 7), Fit(130e-12, T0, 10e-15, 5e-12, 9)
    assert bench.slowest([short, long]) == long
    assert bench.slowest([long, short]) == long
    with pytest.raises(ResolutionError):
        bench.slowest([])


# Small-signal estimate

def symmetric(g_out, gm, own, coupling):
    return [[g_out, gm], [gm, g_out]], [[own, -coupling], [-coupling, own]]


def test_held_pair_gives_the_hand_tau():
    conductance, capacitance = symmetric(2e-6, 65e-6, 6.6e-15, 1.5e-15)
    hand = (6.6e-15 + 1.5e-15) / (65e-6 - 2e-6)
    assert bench.unstable_tau(conductance, capacitance) == pytest.approx(hand, rel=1e-9)
    assert bench.side_tau(conductance, capacitance, 0) == pytest.approx(hand, rel=1e-9)
    assert bench.side_tau(conductance, capacitance, 1) == pytest.approx(hand, rel=1e-9)


def test_held_pair_without_loop_gain_fails():
    conductance, capacitance = symmetric(65e-6, 2e-6, 6.6e-15, 1.5e-15)
    with pytest.raises(ResolutionError):
        bench.unstable_tau(conductance, capacitance)
    with pytest.raises(ResolutionError, match="no loop gain"):
        bench.side_tau(conductance, capacitance, 0)


@pytest.mark.parametrize("estimated, agrees", [
    (128e-12, True),
    (0.91 * 128e-12, True),
    (0.89 * 128e-12, False),
    (1.11 * 128e-12, False),
    (2 * 128e-12, False),
    (0.5 * 128e-12, False),
])
def test_small_signal_tau_must_agree_with_the_fit(estimated, agrees):
    if agrees:
        bench.agree(128e-12, estimated)
    else:
        with pytest.raises(ResolutionError, match="small-signal tau"):
            bench.agree(128e-12, estimated)


def test_probe_copy_exposes_both_nand_outputs(tmp_path):
    path = bench.probe_netlist(tmp_path)
    assert spice.ports(path, f"{bench.CELL}_probe") == [*spice.ports(spice.extracted(bench.CELL), bench.CELL), "n1", "n2"]


def test_probe_copy_of_a_netlist_without_n1_and_n2_fails(tmp_path):
    with pytest.raises(ResolutionError, match="no net n1 or n2"):
        bench.probe_netlist(tmp_path, CASES / "unlabelled.spice")


# Judging one run

def waves(r1=1.2e-9, r2=1.21e-9, g1=2.0e-9, g2=None, end=6e-9):
    """Ideal ramps of 20 ps centred on the given 50 % times, None for a signal that stays low."""
    times = [index * 1e-12 for index in range(int(end / 1e-12) + 1)]

    def ramp(centre):
        if centre is None:
            return [0.0] * len(times)
        return [VDD * min(1.0, max(0.0, (time - centre) / 20e-12 + 0.5)) for time in times]

    return {"time": times, "v(r1)": ramp(r1), "v(r2)": ramp(r2), "v(g1)": ramp(g1), "v(g2)": ramp(g2)}


@pytest.mark.parametrize("r1, r2", [(1.2e-9, 1.21e-9), (1.21e-9, 1.2e-9)])
def test_delay_runs_from_the_later_request_to_the_winning_grant(r1, r2):
    run = bench.judge(waves(r1=r1, r2=r2, g1=None, g2=2.0e-9), VDD)
    assert run.winner == 2
    assert run.delay == pytest.approx(2.0e-9 - 1.21e-9, abs=1e-15)
    assert run.pin_skew == pytest.approx(r2 - r1, abs=1e-15)


def test_run_with_no_grant_fails():
    with pytest.raises(ResolutionError, match="not resolved"):
        bench.judge(waves(g1=None, g2=None), VDD)


def test_run_with_both_grants_fails():
    with pytest.raises(ResolutionError, match="not resolved"):
        bench.judge(waves(g1=2.0e-9, g2=2.1e-9), VDD)


def test_run_still_rising_at_its_end_fails():
    with pytest.raises(ResolutionError, match="not resolved"):
        bench.judge(waves(g1=5.995e-9), VDD)


@pytest.mark.parametrize("level, resolved", [(0.91, True), (0.89, False)])
def test_winning_grant_must_end_above_90_percent(level, resolved):
    columns = waves()
    columns["v(g1)"] = [min(value, level * VDD) for value in columns["v(g1)"]]
    if resolved:
        assert bench.judge(columns, VDD).winner == 1
    else:
        with pytest.raises(ResolutionError, match="not resolved"):
            bench.judge(columns, VDD)


@pytest.mark.parametrize("level, resolved", [(0.09, True), (0.11, False)])
def test_losing_grant_must_end_below_10_percent(level, resolved):
    columns = waves()
    columns["v(g2)"] = [level * VDD] * len(columns["time"])
    if resolved:
        assert bench.judge(columns, VDD).winner == 1
    else:
        with pytest.raises(ResolutionError, match="not resolved"):
            bench.judge(columns, VDD)


def test_run_without_a_grant_column_fails():
    columns = waves()
    del columns["v(g2)"]
    with pytest.raises(measure.MeasureError, match="v\\(g2\\)"):
        bench.judge(columns, VDD)


def test_deck_holds_the_settings_and_the_skew():
    corner = spice.corners()["tt"]
    deck = bench.deck(corner, 2.5e-12, bench.TIGHT)
    assert "set num_threads=1" in deck
    assert f"reltol={bench.TIGHT.reltol:g}" in deck
    assert f"tran {bench.TIGHT.max_step:g} {bench.STOP:g} 0 {bench.TIGHT.max_step:g}" in deck
    first = next(line for line in deck.splitlines() if line.startswith("Va1 "))
    second = next(line for line in deck.splitlines() if line.startswith("Va2 "))
    assert float(second.split()[5]) - float(first.split()[5]) == pytest.approx(2.5e-12, abs=1e-18)


# Runs at tighter settings

def checked(moves):
    """A result whose tighter runs move the delay at the least offset by the given fractions of tau, G1 then G2."""
    least = min(bench.OFFSETS)
    curve = {side: {least: bench.Run(0.0, side, 0.0, 1.9e-9, 3.1e-9, 0.0)} for side in (1, 2)}
    checks = {side: bench.Run(0.0, side, 0.0, 1.9e-9 + move * TAU, 3.1e-9, 0.0) for side, move in zip((1, 2), moves)}
    fits = {side: Fit(TAU, T0, least, 5e-12, 9) for side in (1, 2)}
    return bench.Result((0.0, 1e-16), 2, (), curve, fits, checks, None, 0.0)


@pytest.mark.parametrize("moves", [(0.0099, -0.0099), (-0.0099, 0.0)])
def test_tighter_runs_within_the_limit_pass(moves):
    bench.sound(checked(moves))


@pytest.mark.parametrize("moves", [(0.0101, 0.0), (0.0, -0.0101)])
def test_tighter_run_past_the_limit_fails(moves):
    with pytest.raises(ResolutionError, match="moves from"):
        bench.sound(checked(moves))


def test_side_without_a_tighter_run_fails():
    result = checked((0.0, 0.0))
    del result.checks[2]
    with pytest.raises(ResolutionError, match="no run at tighter settings"):
        bench.sound(result)


# Written summary

def written(tmp_path):
    result = bench.Result(
        balance=(2.6699e-12, 2.6700e-12), low_winner=2, balance_runs=(), curve={}, checks={},
        fits={1: Fit(127.8e-12, T0, 10e-15, 5e-12, 9), 2: Fit(127.2e-12, T0, 10e-15, 5e-12, 9)},
        estimate=None, seconds=0.0,
    )
    path = tmp_path / "mutex_resolution.toml"
    path.write_text(bench.summary_text(result, spice.corners()["tt"]))
    return path


def test_summary_holds_exactly_the_agreed_keys(tmp_path):
    path = written(tmp_path)
    assert path.read_text().startswith("# Generated by benches/resolution.py")
    assert datasheet.resolution(path) == {
        "tau_ps": 127.8, "fit_from_fs": 10.0, "fit_to_fs": 5000.0, "corner": "tt", "points": 9,
        "command": bench.COMMAND,
    }


@pytest.mark.parametrize("name, message", [
    ("missing.toml", "no metastability report"),
    ("garbled.toml", "Illegal character"),
    ("renamed.toml", "keys"),
    ("integer_tau.toml", "tau_ps = 128 is not a float"),
])
def test_summary_that_is_missing_or_garbled_fails(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.resolution(CASES / name)


# Extracted cell on ngspice

@pytest.mark.parametrize("skew, winner", [(20e-12, 1), (-20e-12, 2)])
def test_clearly_earlier_request_wins(skew, winner, tmp_path):
    run = bench.simulate(spice.corners()["tt"], skew, tmp_path)
    assert run.winner == winner
    assert 0 < run.delay < 2e-9


def test_small_signal_estimate_agrees_with_the_reported_tau(tmp_path):
    reported = datasheet.resolution(bench.SUMMARY)
    estimated = bench.estimate(spice.corners()[reported["corner"]], tmp_path)
    bench.agree(reported["tau_ps"] * 1e-12, estimated.tau)
    assert abs(estimated.sides[0] - estimated.sides[1]) <= bench.AGREEMENT * estimated.tau


# Balance search

class Serial:
    def map(self, function, items):
        return [function(item) for item in items]


def winner_at(threshold, changes=()):
    """A stand-in for one run: G1 wins above threshold, and the other way round inside any changes bracket."""
    def simulate(corner, skew, folder, settings=bench.BENCH):
        winner = 1 if skew > threshold else 2
        if any(low < skew < high for low, high in changes):
            winner = 3 - winner
        return bench.Run(skew, winner, skew, 1e-9, 2e-9, 0.0)
    return simulate


def test_balance_search_closes_on_the_change_of_winner(monkeypatch):
    monkeypatch.setattr(bench, "simulate", winner_at(2.67e-12))
    (low, high), low_winner, runs = bench.balance(None, Path("unused"), Serial())
    assert low < 2.67e-12 <= high
    assert high - low <= bench.RESOLUTION
    assert low_winner == 2
    assert len(runs) == 2 + 2 * math.ceil(math.log(40e-12 / bench.RESOLUTION, 3))


def test_balance_search_fails_when_both_ends_have_one_winner(monkeypatch):
    monkeypatch.setattr(bench, "simulate", winner_at(30e-12))
    with pytest.raises(ResolutionError, match="both ends"):
        bench.balance(None, Path("unused"), Serial())


def test_balance_search_fails_when_the_winner_changes_twice(monkeypatch):
    monkeypatch.setattr(bench, "simulate", winner_at(10e-12, changes=[(-7e-12, -6e-12)]))
    with pytest.raises(ResolutionError, match="changes twice"):
        bench.balance(None, Path("unused"), Serial())
