"""Metastability of ocx_mutex_x1 at tt, as the grant delay against request skew and its time constant tau.

The layout is not exactly symmetric, so we first find the balance skew, where the winner changes, by
narrowing a bracket with two runs at a time. Every measured skew is an offset from it, on both sides,
and tau is the slope of the delay against the logarithm of the offset. A small-signal reading of the
cross-coupled pair at its trip point gives a second figure for tau.
"""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches.drive import column, instance
from ocelx import datasheet
from ocelx.characterise import measure, spice

COMMAND = "build/venv/bin/python -m benches.resolution"
REPORT = spice.ROOT / "doc" / "reports" / "mutex_resolution.md"
SUMMARY = spice.ROOT / "doc" / "reports" / "mutex_resolution.toml"
FOLDER = spice.ROOT / "build" / "benches" / "resolution"
WAVES = "waves.txt"
CELL = "ocx_mutex_x1"
DRIVER = "ocx_inv_x1"
CORNER = "tt"
WORKERS = 2

# Driver inputs fall from VDD in a straight ramp, R1's at LEAD and R2's skew later. LEAD is off
# whole picoseconds, as in the characteriser, because ngspice 45 can abort when breakpoints sit a
# whole number of maximum steps apart.
LEAD = 1e-9 + 0.37e-12
RAMP = 0.25e-9
STOP = 6e-9

# Offsets from the balance skew, and the bracket and resolution of the search for it
OFFSETS = (10e-12, 5e-12, 2e-12, 1e-12, 500e-15, 200e-15, 100e-15, 50e-15, 20e-15, 10e-15)
BRACKET = (-20e-12, 20e-12)
RESOLUTION = 0.1e-15
MINBREAK = 1e-19

# Settled within 10 % of VDD of its rail at the end of a run
TOLERANCE = 0.1

# Fit over the longest run of at least LEAST points whose residuals stay within LINEARITY of tau
LEAST = datasheet.FIT_POINTS
LINEARITY = 0.01

# Small-signal reading: trip point search range and step in V, and the frequency of the AC reading
TRIP_RANGE = (0.8, 2.5)
TRIP_STEP = 1e-3
FREQUENCY = 10e6

# Fitted tau and small-signal estimate agree within this fraction of the fitted tau
AGREEMENT = 0.1


class ResolutionError(measure.MeasureError):
    pass


def power(value):
    """A round power of ten as 1e-6 rather than 1e-06."""
    return f"{value:.0e}".replace("e-0", "e-").replace("e+0", "e")


@dataclass(frozen=True)
class Settings:
    reltol: float
    max_step: float
    abstol: float = 1e-15
    vntol: float = 1e-9

    def describe(self):
        return f"reltol {power(self.reltol)}, maximum step {self.max_step * 1e12:g} ps"


# reltol sits far under the default 1e-3 so that Newton's error on n1 and n2 stays well below the
# imbalance that a 10 fs offset leaves between them.
BENCH = Settings(1e-6, 1e-12)
TIGHT = Settings(1e-7, 0.25e-12)


@dataclass(frozen=True)
class Run:
    skew: float
    winner: int
    pin_skew: float
    delay: float
    granted: float
    seconds: float


@dataclass(frozen=True)
class Fit:
    tau: float
    t0: float
    low: float
    high: float
    points: int


@dataclass(frozen=True)
class Estimate:
    trip: float
    conductance: tuple
    capacitance: tuple
    sides: tuple
    tau: float


# Deck

def deck(corner, skew, settings=BENCH):
    mutex, driver = spice.extracted(CELL), spice.extracted(DRIVER)
    vdd = corner.vdd
    lines = [f"* {CELL} resolving requests {skew:.6e} s apart", spice.header(corner, netlists=[mutex, driver])]

    # ngspice merges breakpoints closer than minbreak, whose default differs between builds, so we set it
    # far below the balance search's resolution and every ramp corner stays a breakpoint of its own.
    lines.append(f".option reltol={settings.reltol:g} abstol={settings.abstol:g} vntol={settings.vntol:g} "
                 f"minbreak={MINBREAK:g}")

    # supply and driver inputs
    lines.append(f"Vvdd vdd 0 {vdd}")
    for pin, start in (("1", LEAD), ("2", LEAD + skew)):
        lines.append(f"Va{pin} a{pin} 0 PWL(0 {vdd} {start:.15e} {vdd} {start + RAMP:.15e} 0)")

    # drivers, cell and loads
    for pin in ("1", "2"):
        lines.append(instance(f"drive{pin}", driver, {"A": f"a{pin}", "Y": f"r{pin}", "VDD": "vdd", "VSS": "0"}))
    lines.append(instance("mutex", mutex, {"R1": "r1", "R2": "r2", "G1": "g1", "G2": "g2", "VDD": "vdd", "VSS": "0"}))
    for pin in ("1", "2"):
        lines.append(instance(f"load{pin}", driver, {"A": f"g{pin}", "Y": f"y{pin}", "VDD": "vdd", "VSS": "0"}))

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {settings.max_step:g} {STOP:g} 0 {settings.max_step:g}",
        f"wrdata {WAVES} v(r1) v(r2) v(g1) v(g2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(columns, vdd, skew=0.0, seconds=0.0):
    """Winner, pin skew and delay of one run, after checking that exactly one grant is high at the end."""
    times = column(columns, "time")
    requests = [column(columns, f"v(r{pin})") for pin in (1, 2)]
    grants = [column(columns, f"v(g{pin})") for pin in (1, 2)]
    high = [measure.value_at(times, grant, times[-1]) > (1 - TOLERANCE) * vdd for grant in grants]
    low = [measure.value_at(times, grant, times[-1]) < TOLERANCE * vdd for grant in grants]
    if high == [True, False] and low == [False, True]:
        winner = 1
    elif high == [False, True] and low == [True, False]:
        winner = 2
    else:
        levels = ", ".join(f"G{pin} {grant[-1]:.3g} V" for pin, grant in zip((1, 2), grants))
        raise ResolutionError(f"not resolved by {times[-1] * 1e9:.3g} ns ({levels})")
    arrivals = [measure.crossing(times, request, 0.5 * vdd, True) for request in requests]
    granted = measure.crossing(times, grants[winner - 1], 0.5 * vdd, True)
    return Run(skew, winner, arrivals[1] - arrivals[0], granted - max(arrivals), granted, seconds)


def simulate(corner, skew, folder, settings=BENCH):
    started = time.monotonic()
    spice.run(deck(corner, skew, settings), folder, "resolution")
    columns = spice.read_columns(Path(folder) / WAVES)
    return judge(columns, corner.vdd, skew, time.monotonic() - started)


# Balance skew

def balance(corner, folder, pool, bracket=BRACKET, resolution=RESOLUTION):
    """Bracket of the skew where the winner changes, no wider than resolution, and every run it took.

    Each round simulates two skews inside the bracket at once and keeps the third where the winner changes.
    """
    runs = []

    def batch(skews, label):
        folders = [Path(folder) / f"{label}_{index}" for index in range(len(skews))]
        found = list(pool.map(lambda pair: simulate(corner, *pair), zip(skews, folders)))
        runs.extend(found)
        return [run.winner for run in found]

    low, high = bracket
    low_winner, high_winner = batch([low, high], "ends")
    if low_winner == high_winner:
        raise ResolutionError(f"G{low_winner} wins at both ends of the bracket, so it holds no balance skew")
    round_number = 0
    while high - low > resolution:
        round_number += 1
        inner = [low + (high - low) / 3, low + 2 * (high - low) / 3]
        winners = batch(inner, f"round{round_number:02d}")
        if winners[0] != low_winner and winners[1] == low_winner:
            raise ResolutionError(f"the winner changes twice between {inner[0]:.6e} and {inner[1]:.6e} s")
        if winners[0] != low_winner:
            high = inner[0]
        elif winners[1] != low_winner:
            low, high = inner
        else:
            low = inner[1]
    return (low, high), low_winner, runs


# Fit

def fit(points, least=LEAST, linearity=LINEARITY):
    """tau, t0 and offset range of delay = t0 - tau ln(offset), over the longest log-linear run of points.

    points is a sequence of (offset, delay) pairs in s, in any order. A run is log-linear when every
    residual of its own least-squares line is within linearity times its tau. Of equally long runs
    the one at the smallest offsets is kept.
    """
    if points is None:
        raise ResolutionError("no points to fit")
    checked = []
    for point in points:
        try:
            offset, delay = point
        except (TypeError, ValueError):
            raise ResolutionError(f"point {point!r} is not an offset and a delay") from None
        for value in (offset, delay):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ResolutionError(f"point {point!r} holds {value!r}, not a finite number")
        if offset <= 0:
            raise ResolutionError(f"offset {offset!r} is not positive")
        checked.append((float(offset), float(delay)))
    if len(checked) < least:
        raise ResolutionError(f"{len(checked)} points, at least {least} are needed")
    checked.sort()
    offsets = [offset for offset, _ in checked]
    if len(set(offsets)) != len(offsets):
        raise ResolutionError("two points share an offset")

    best = None
    for length in range(len(checked), least - 1, -1):
        for start in range(len(checked) - length + 1):
            window = checked[start:start + length]
            tau, t0, residual = line(window)
            if tau > 0 and residual <= linearity * tau:
                best = Fit(tau, t0, window[0][0], window[-1][0], length)
                break
        if best:
            return best
    raise ResolutionError(f"no {least} neighbouring points lie on a line in ln(offset)")


def line(window):
    """Least-squares tau and t0 of delay = t0 - tau ln(offset), and the largest residual."""
    xs = [math.log(offset) for offset, _ in window]
    ys = [delay for _, delay in window]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    t0 = mean_y - slope * mean_x
    residual = max(abs(y - (t0 + slope * x)) for x, y in zip(xs, ys))
    return -slope, t0, residual


def slowest(fits):
    """The fit of the greater tau, which sets how long the cell can stay undecided."""
    fits = list(fits)
    if not fits:
        raise ResolutionError("no fits to choose from")
    return max(fits, key=lambda fit: fit.tau)


# Small-signal estimate

def probe_netlist(folder, source=None):
    """A copy of the extracted mutex, or of another netlist of it, with n1 and n2 as extra ports."""
    source = Path(source or spice.extracted(CELL))
    text = source.read_text()
    ports = spice.ports(source, CELL)
    lines = text.splitlines()
    nets = set()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == CELL:
            lines[number] = f".subckt {CELL}_probe {' '.join(ports)} n1 n2"
        elif fields and fields[0].lower() == ".ends":
            lines[number] = f".ends {CELL}_probe"
        elif fields and fields[0][0] in "XxCc":
            nets.update(fields[1:5] if fields[0][0] in "Xx" else fields[1:3])
    missing = {"n1", "n2"} - nets
    if missing:
        raise ResolutionError(f"{source}: no net {' or '.join(sorted(missing))} to hold")
    path = Path(folder) / f"{CELL}_probe.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def probe_deck(corner, netlist, control):
    """Both requests high through their drivers, loads on the grants, and n1 and n2 held by sources."""
    driver = spice.extracted(DRIVER)
    lines = [f"* {CELL} held at its metastable point", spice.header(corner, netlists=[netlist, driver])]
    lines.append(f"Vvdd vdd 0 {corner.vdd}")
    lines += ["Va1 a1 0 0", "Va2 a2 0 0"]
    for pin in ("1", "2"):
        lines.append(instance(f"drive{pin}", driver, {"A": f"a{pin}", "Y": f"r{pin}", "VDD": "vdd", "VSS": "0"}))
    lines.append(f"Xmutex r1 r2 g1 g2 vdd 0 n1 n2 {CELL}_probe")
    for pin in ("1", "2"):
        lines.append(instance(f"load{pin}", driver, {"A": f"g{pin}", "Y": f"y{pin}", "VDD": "vdd", "VSS": "0"}))
    lines += control
    return "\n".join(lines + [".end"]) + "\n"


def trip_point(corner, folder):
    """The level where the pair, held with n1 and n2 tied, draws no net current."""
    netlist = probe_netlist(folder)
    low, high = TRIP_RANGE
    control = [
        "Vn1 n1 0 0",
        "Vtie n1 n2 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vn1 {low:g} {high:g} {TRIP_STEP:g}",
        "let drawn = -i(Vn1)",
        "wrdata trip.txt drawn",
        ".endc",
    ]
    spice.run(probe_deck(corner, netlist, control), folder, "trip")
    columns = spice.read_columns(Path(folder) / "trip.txt")
    levels, drawn = column(columns, "v-sweep"), column(columns, "drawn")
    try:
        return measure.crossing(levels, drawn, 0.0, True)
    except measure.MeasureError:
        raise ResolutionError(f"the tied pair draws no zero current between {low:g} and {high:g} V") from None


def admittances(corner, folder, trip):
    """Small-signal conductance and capacitance matrices of n1 and n2 held at trip, in S and F.

    Entry [k][j] is the change of the current drawn from node k+1 with the level of node j+1.
    """
    netlist = probe_netlist(folder)
    control = [
        f"Vn1 n1 0 DC {trip:.9g} AC 1",
        f"Vn2 n2 0 DC {trip:.9g} AC 0",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let y11 = -i(Vn1)",
        "let y21 = -i(Vn2)",
        "print real(y11) imag(y11) real(y21) imag(y21)",
        "alter Vn1 ac = 0",
        "alter Vn2 ac = 1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let y12 = -i(Vn1)",
        "let y22 = -i(Vn2)",
        "print real(y12) imag(y12) real(y22) imag(y22)",
        ".endc",
    ]
    log = spice.run(probe_deck(corner, netlist, control), folder, "admittance")
    values = {}
    for line in log.splitlines():
        fields = line.replace("(", " ").replace(")", " ").split()
        if len(fields) == 4 and fields[0] in ("real", "imag") and fields[2] == "=":
            try:
                values[fields[0], fields[1]] = float(fields[3])
            except ValueError:
                raise ResolutionError(f"unreadable admittance line {line.strip()!r}") from None
    omega = 2 * math.pi * FREQUENCY
    try:
        conductance = [[values["real", f"y{k}{j}"] for j in (1, 2)] for k in (1, 2)]
        capacitance = [[values["imag", f"y{k}{j}"] / omega for j in (1, 2)] for k in (1, 2)]
    except KeyError as missing:
        raise ResolutionError(f"the admittance run printed no {missing}") from None
    return conductance, capacitance


def unstable_tau(conductance, capacitance):
    """1 / s of the growing root of det(G + s C) = 0, the exact tau of the two held nodes let go."""
    (g11, g12), (g21, g22) = conductance
    (c11, c12), (c21, c22) = capacitance
    a = c11 * c22 - c12 * c21
    b = g11 * c22 + g22 * c11 - g12 * c21 - g21 * c12
    c = g11 * g22 - g12 * g21
    discriminant = b * b - 4 * a * c
    if a == 0 or discriminant < 0:
        raise ResolutionError("the held pair has no real growing mode")
    roots = [(-b + sign * math.sqrt(discriminant)) / (2 * a) for sign in (1, -1)]
    growing = [root for root in roots if root > 0]
    if len(growing) != 1:
        raise ResolutionError(f"the held pair has {len(growing)} growing modes, not one")
    return 1 / growing[0]


def side_tau(conductance, capacitance, side):
    """C / (gm - g_out) of one NAND, with the coupling to the other output counted twice (Miller)."""
    k, j = side, 1 - side
    gm, g_out = conductance[k][j], conductance[k][k]
    if gm <= g_out:
        raise ResolutionError(f"NAND {k + 1} has no loop gain at the trip point")
    return (capacitance[k][k] - capacitance[k][j]) / (gm - g_out)


def estimate(corner, folder):
    trip = trip_point(corner, folder)
    conductance, capacitance = admittances(corner, folder, trip)
    sides = tuple(side_tau(conductance, capacitance, side) for side in (0, 1))
    return Estimate(trip, conductance, capacitance, sides, unstable_tau(conductance, capacitance))


def agree(fitted, estimated, agreement=AGREEMENT):
    """Raise unless the small-signal tau is within agreement of the fitted tau."""
    if not abs(estimated - fitted) <= agreement * fitted:
        raise ResolutionError(f"small-signal tau {estimated * 1e12:.1f} ps is more than {agreement:.0%} "
                              f"from the fitted {fitted * 1e12:.1f} ps")


# Whole bench

@dataclass(frozen=True)
class Result:
    balance: tuple
    low_winner: int
    balance_runs: tuple
    curve: dict
    fits: dict
    checks: dict
    estimate: Estimate
    seconds: float

    @property
    def middle(self):
        return sum(self.balance) / 2

    @property
    def slowest(self):
        return slowest(self.fits.values())


def run_folder(folder, offset, sign, settings):
    side = "plus" if sign > 0 else "minus"
    return Path(folder) / ("curve" if settings is BENCH else "tight") / f"{side}{offset * 1e15:g}fs"


def measure_cell(corner_name=CORNER, folder=FOLDER):
    corner = spice.corners()[corner_name]
    folder = Path(folder)
    started = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        bracket, low_winner, balance_runs = balance(corner, folder / "balance", pool)
        middle = sum(bracket) / 2

        # offsets on both sides, then the least of them at tighter settings
        jobs = [(offset, sign, BENCH) for offset in OFFSETS for sign in (1, -1)]
        jobs += [(min(OFFSETS), sign, TIGHT) for sign in (1, -1)]
        runs = list(pool.map(lambda job: simulate(corner, middle + job[1] * job[0], run_folder(folder, *job), job[2]),
                             jobs))
    estimated = estimate(corner, folder / "small_signal")

    curve, checks = {1: {}, 2: {}}, {}
    for (offset, sign, settings), run in zip(jobs, runs):
        expected = low_winner if sign < 0 else 3 - low_winner
        if run.winner != expected:
            raise ResolutionError(f"G{run.winner} wins at an offset of {sign * offset * 1e15:+.3g} fs, "
                                  f"on the side where G{expected} won the balance search")
        if settings is BENCH:
            curve[run.winner][offset] = run
        else:
            checks[run.winner] = run
    fits = {side: fit([(offset, run.delay) for offset, run in points.items()]) for side, points in curve.items()}
    result = Result(bracket, low_winner, tuple(balance_runs), curve, fits, checks, estimated, time.monotonic() - started)
    sound(result)
    agree(result.slowest.tau, estimated.tau)
    return result


def sound(result, linearity=LINEARITY):
    """Raise unless the runs at tighter settings give the least offset's delays within the fit's residual allowance."""
    least = min(OFFSETS)
    if set(result.checks) != {1, 2}:
        raise ResolutionError("a side has no run at tighter settings")
    for side, check in result.checks.items():
        delay = result.curve[side][least].delay
        if not abs(check.delay - delay) <= linearity * result.fits[side].tau:
            raise ResolutionError(f"at {least * 1e15:g} fs on the G{side} side the delay moves from "
                                  f"{delay * 1e12:.2f} to {check.delay * 1e12:.2f} ps at {TIGHT.describe()}")


# Report

def femtoseconds(value):
    return f"{value * 1e15:.6g}"


def picoseconds(value, digits=2):
    return f"{value * 1e12:.{digits}f}"


def side_label(side):
    return f"G{side} wins"


def report(result, corner):
    least, greatest = min(OFFSETS), max(OFFSETS)
    low, high = result.balance
    pins = [run.pin_skew for run in result.balance_runs if abs(run.skew - result.middle) <= high - low]
    lead = sum(pins) / len(pins)
    chosen, estimated = result.slowest, result.estimate
    runs = [*result.balance_runs, *(run for points in result.curve.values() for run in points.values()),
            *result.checks.values()]
    latest = max(run.granted for run in runs)
    arrival = max(run.granted - run.delay for run in runs)
    shift = max(abs(check.delay - result.curve[side][least].delay) for side, check in result.checks.items())
    shift *= least / chosen.tau
    spice_seconds = sum(run.seconds for run in runs)
    later, earlier = 3 - result.low_winner, result.low_winner

    rows = []
    for offset in sorted(OFFSETS, reverse=True):
        cells = [picoseconds(result.curve[side][offset].delay) for side in (later, earlier)]
        rows.append(f"| {femtoseconds(offset)} | {cells[0]} | {cells[1]} |")
    fit_rows = [f"| {side_label(side)} | {picoseconds(fit.tau)} | {picoseconds(fit.t0)} | {femtoseconds(fit.low)} "
                f"to {femtoseconds(fit.high)} | {fit.points} |" for side, fit in sorted(result.fits.items())]
    check_rows = [f"| {side_label(side)} | {picoseconds(result.curve[side][least].delay)} | "
                  f"{picoseconds(check.delay)} | {picoseconds(check.delay - result.curve[side][least].delay)} |"
                  for side, check in sorted(result.checks.items())]
    (g11, g12), (g21, g22) = estimated.conductance
    (c11, c12), (c21, c22) = estimated.capacitance

    return "\n".join([
        f"<!-- Generated by benches/resolution.py ({COMMAND}). Edit the bench, not this file. -->",
        "",
        "# Metastability of the mutex",
        "",
        f"This page is generated by `{COMMAND}`, which also writes tau and its fit range to a TOML summary "
        "beside it for the datasheets.",
        "",
        "## Bench",
        "",
        f"The extracted {CELL} is simulated in ngspice at {corner.name} ({corner.vdd:.1f} V, {corner.temp:g} C, "
        f"no mismatch). Each request is driven by an extracted {DRIVER}, whose input falls from VDD in a "
        f"{RAMP * 1e12:.0f} ps ramp, and each grant drives one {DRIVER}. The skew is the time by which R2's driver "
        "input moves after R1's. The delay runs from the 50 % crossing of the later request at the mutex pin to the "
        "50 % crossing of the grant that wins. A run counts only if it ends with the winning grant above "
        f"{100 - TOLERANCE * 100:g} % of VDD and the other below {TOLERANCE * 100:g} %.",
        "",
        "The layout is not exactly symmetric, so the skew where the winner changes is not 0. We find it by "
        "narrowing a bracket of "
        f"{BRACKET[0] * 1e12:g} to {BRACKET[1] * 1e12:g} ps, two runs at a time, to {(high - low) * 1e15:.2g} fs. "
        f"The balance skew is {picoseconds(result.middle, 5)} ps at the driver inputs. At that skew R2 reaches "
        f"its 50 % level {picoseconds(abs(lead), 3)} ps {'after' if lead >= 0 else 'before'} R1 at the pins, so the "
        f"drawn cell favours {'R2' if lead >= 0 else 'R1'} by that much. Every skew below is an offset from the "
        "balance, from "
        f"{femtoseconds(greatest)} fs down to {femtoseconds(least)} fs. A positive offset moves R2 later, so "
        f"G{later} wins, and a negative one moves it earlier, so G{earlier} wins.",
        "",
        "## Simulator settings",
        "",
        f"Every run uses {BENCH.describe()}, abstol {power(BENCH.abstol)} A and vntol {power(BENCH.vntol)} V, with one "
        "thread. The reltol keeps Newton's error on n1 and n2 well below the imbalance that a small offset "
        "leaves between them. ngspice merges breakpoints closer than its minbreak option, so we set it to "
        f"{MINBREAK:g} s, and every ramp corner stays a breakpoint even a fraction of a femtosecond from its "
        "twin in the balance search. To show that the delays at "
        f"{femtoseconds(least)} fs are sound, both sides run again at {TIGHT.describe()}. The differences are "
        f"small beside the {picoseconds(chosen.tau * math.log(2), 1)} ps that halving the offset adds. A shift "
        f"of the balance by d moves the delay at {femtoseconds(least)} fs by about tau d / {femtoseconds(least)} fs, "
        f"so the balance holds at the tighter settings to about {shift * 1e15:.2g} fs. The bench stops if a "
        f"difference exceeds {LINEARITY * 100:g} % of tau.",
        "",
        f"| Side | Delay at {femtoseconds(least)} fs (ps) | At tighter settings (ps) | Difference (ps) |",
        "| --- | --- | --- | --- |",
        *check_rows,
        "",
        f"Each run simulates {STOP * 1e9:g} ns. The later request crosses 50 % at the pin near "
        f"{arrival * 1e9:.2f} ns, and the latest grant of any run, in the last rounds of the balance "
        f"search, crossed 50 % at {latest * 1e9:.2f} ns. That leaves "
        f"{(STOP - latest) * 1e9:.1f} ns, some {(STOP - latest) / chosen.tau:.0f} tau, for the grants to settle, "
        "and a run that had not settled would have stopped the bench.",
        "",
        "## Delay against offset",
        "",
        f"| Offset (fs) | R2 later, {side_label(later)} (ps) | R2 earlier, {side_label(earlier)} (ps) |",
        "| --- | --- | --- |",
        *rows,
        "",
        "## Time constant",
        "",
        "Each side is fitted with delay = t0 - tau ln(offset), offset in seconds, over the longest run of "
        f"neighbouring offsets, at least {LEAST}, whose residuals all stay within {LINEARITY * 100:g} % of the "
        "fitted tau. Of equally long runs the one at the smallest offsets is kept. Because the offset is in "
        "seconds, t0 is where the line would be at an offset of 1 s, and so negative.",
        "",
        "| Side | tau (ps) | t0 (ps) | Fit range (fs) | Points |",
        "| --- | --- | --- | --- | --- |",
        *fit_rows,
        "",
        f"The summary carries the greater tau, {picoseconds(chosen.tau)} ps over {femtoseconds(chosen.low)} to "
        f"{femtoseconds(chosen.high)} fs, because the slower side sets how long the cell can stay undecided.",
        "",
        "As a second figure, we hold n1 and n2 with voltage sources, both requests high through their drivers. "
        "A DC sweep with the two nodes tied finds the level where the pair draws no net current, "
        f"{estimated.trip:.4f} V. At that operating point an AC reading at {FREQUENCY / 1e6:g} MHz, one node "
        "excited at a time, gives the small-signal conductances and capacitances from the current into each node.",
        "",
        "| Figure | n1 | n2 |",
        "| --- | --- | --- |",
        f"| Conductance to its own level, g_out (uS) | {g11 * 1e6:.3f} | {g22 * 1e6:.3f} |",
        f"| Conductance to the other output, gm (uS) | {g12 * 1e6:.2f} | {g21 * 1e6:.2f} |",
        f"| Capacitance, own node (fF) | {c11 * 1e15:.3f} | {c22 * 1e15:.3f} |",
        f"| Capacitance to the other output (fF) | {c12 * 1e15:.3f} | {c21 * 1e15:.3f} |",
        f"| tau = (C_own - C_other) / (gm - g_out) (ps) | {picoseconds(estimated.sides[0])} "
        f"| {picoseconds(estimated.sides[1])} |",
        "",
        "The coupling between the outputs counts twice, because they move in opposite senses. Solving the two "
        f"nodes together, det(G + sC) = 0, gives a growing mode of tau = {picoseconds(estimated.tau)} ps, "
        f"{(estimated.tau / chosen.tau - 1) * 100:+.1f} % from the fitted figure. The bench stops if the two "
        f"differ by more than {AGREEMENT * 100:g} %.",
        "",
        "## Run",
        "",
        f"`{COMMAND}` took {result.seconds / 60:.1f} min of wall time for {len(runs)} transient runs, with at most "
        f"{WORKERS} ngspice processes at once and {spice_seconds / 60:.1f} min of ngspice time in all, followed by "
        "the two short runs of the small-signal reading.",
        "",
    ])


def summary_text(result, corner):
    chosen = result.slowest
    return "\n".join([
        f"# Generated by benches/resolution.py ({COMMAND}). Edit the bench, not this file.",
        f"tau_ps = {chosen.tau * 1e12:.3f}",
        f"fit_from_fs = {chosen.low * 1e15:.3f}",
        f"fit_to_fs = {chosen.high * 1e15:.3f}",
        f'corner = "{corner.name}"',
        f"points = {chosen.points}",
        f'command = "{COMMAND}"',
        "",
    ])


def main():
    corner = spice.corners()[CORNER]
    result = measure_cell(CORNER)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(result, corner))
    SUMMARY.write_text(summary_text(result, corner))
    chosen = result.slowest
    print(f"tau {chosen.tau * 1e12:.2f} ps over {chosen.low * 1e15:g} to {chosen.high * 1e15:g} fs, "
          f"small-signal {result.estimate.tau * 1e12:.2f} ps, {result.seconds / 60:.1f} min")
    print(f"wrote {REPORT.relative_to(spice.ROOT)} and {SUMMARY.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
