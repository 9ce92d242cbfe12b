"""Where the window of an input edge may end, from a sampled transient.

An edge has settled once every output has stayed within RAIL of its final level, and the mean
supply current and the mean current of the edge's own input source have stayed under FRACTION of
their peaks, for HOLD. The window then ends there. The caller chooses from when the supply's
peak is taken. The last percent of a large load's rise still draws current in the next window,
so an edge that moves little would wait for it against a peak of its own window alone.
"""

import numpy

from ocelx.characterise.measure import MeasureError

RAIL = 0.01
FRACTION = 0.03
HOLD = 0.2e-9

# Candidate end times are this far apart, the coarsest maximum step of a table
GRID = 20e-12


def cumulative(times, values):
    """Running trapezoidal integral of a sampled waveform."""
    steps = numpy.diff(times) * (values[1:] + values[:-1]) / 2
    return numpy.concatenate(([0.0], numpy.cumsum(steps)))


class Waveforms:
    """The columns of one transient as arrays, with the running charge of each source."""

    def __init__(self, columns):
        self.times = numpy.asarray(columns["time"], dtype=float)
        self.columns = {name: numpy.asarray(values, dtype=float) for name, values in columns.items()}
        self.charges = {}

    def charge(self, name, when):
        if name not in self.charges:
            self.charges[name] = cumulative(self.times, self.columns[name])
        return numpy.interp(when, self.times, self.charges[name])

    def peak(self, name, start, end):
        inside = (self.times >= start) & (self.times <= end)
        if not inside.any():
            raise MeasureError(f"no sample of {name} between {start:.4g} and {end:.4g} s")
        return float(numpy.max(numpy.abs(self.columns[name][inside])))

    def last_outside(self, name, level, band, start, end):
        """Last sampled time in [start, end] at which a waveform was out of its band, or start."""
        inside = (self.times >= start) & (self.times <= end)
        wrong = inside & (numpy.abs(self.columns[name] - level) > band)
        if not wrong.any():
            return start
        return float(self.times[numpy.nonzero(wrong)[0][-1]])


def quiet(waveforms, when, start, end, quiet_from, finals, currents, vdd):
    """Whether the edge counts as settled at each of the given times in its window.

    finals maps each output's column to its final level in volts, and currents maps the source
    columns whose mean must fall under FRACTION of their peak to the time from which the peak is
    taken. The means are taken over HOLD, because the trapezoidal method rings on the ideal
    sources by a few microamperes from one step to the next.
    """
    when = numpy.asarray(when, dtype=float)
    band_from = max(waveforms.last_outside(name, level, RAIL * vdd, start, end) for name, level in finals.items())
    good = (when - HOLD >= max(band_from, quiet_from)) & (when <= end)
    for name, since in currents.items():
        peak = waveforms.peak(name, since, end)
        mean = numpy.abs(waveforms.charge(name, when) - waveforms.charge(name, when - HOLD)) / HOLD
        good &= mean <= FRACTION * peak
    return good


def settled_at(waveforms, start, end, quiet_from, finals, currents, vdd):
    """The first time on the grid at which the edge counts as settled, or None if it has not by end."""
    when = numpy.arange(quiet_from + HOLD, end + GRID / 2, GRID)
    good = quiet(waveforms, when, start, end, quiet_from, finals, currents, vdd)
    if not good.any():
        return None
    return float(when[numpy.argmax(good)])


def holds_at(waveforms, start, end, quiet_from, finals, currents, vdd):
    """Whether the edge counts as settled at the end of its window."""
    return bool(quiet(waveforms, [end], start, end, quiet_from, finals, currents, vdd)[0])
