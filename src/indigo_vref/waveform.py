# ==============================================================================
# waveform.py    Stimulus schedules and settling figures of transients
# ==============================================================================

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from indigo_vref.trim import TrimError

BAND       = 0.01
END_WINDOW = 10e-6
WINDOW     = (0.480, 0.525)
FLOOR      = 0.010

# Slack for the rounding of printed time points
TIME_SLACK = 1e-12


class WaveformError(TrimError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class Waveform:
    """Vectors of one wrdata file on their common time scale."""

    def __init__(self, path, time, vectors):
        self.path = path
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.path} has no vector {name}") from None

    def value_at(self, name, moment):
        values = self[name]
        index = bisect.bisect_right(self.time, moment)
        if index == 0:
            return values[0]
        if index == len(self.time):
            return values[-1]
        t0, t1 = self.time[index - 1], self.time[index]
        if t1 == t0:
            return values[index]
        v0, v1 = values[index - 1], values[index]
        return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)

    def span(self, name, start, stop):
        """Times and values from start to stop, both ends interpolated."""
        if not stop > start:
            raise WaveformError(f"empty span from {start:g} to {stop:g} s")
        if start < self.time[0] - TIME_SLACK or stop > self.time[-1] + TIME_SLACK:
            raise WaveformError(f"{self.path} covers {self.time[0]:g} to {self.time[-1]:g} s, "
                                f"not {start:g} to {stop:g} s")
        values = self[name]
        first = bisect.bisect_right(self.time, start)
        last = bisect.bisect_left(self.time, stop)
        times = [start] + self.time[first:last] + [stop]
        points = ([self.value_at(name, start)] + values[first:last]
                  + [self.value_at(name, stop)])
        return times, points


def read_wrdata(path, names, from_zero=False):
    """The named vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Every row must hold a finite number in every column and time must not run
    backwards, so a truncated, garbled or appended file fails as a whole.
    A transient started by uic with every node at zero writes no point at
    time 0; with from_zero set, that point of zeros is put back.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read waveform {path}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"waveform {path} is empty")
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time":
        raise WaveformError(f"waveform {path} does not start with a time column")
    if len(set(header)) != len(header):
        raise WaveformError(f"waveform {path} repeats a column name")
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveformError(f"waveform {path} has no column {', '.join(missing)}")

    columns = [[] for _ in header]
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields, "
                                f"{len(header)} expected")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}, line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}, line {number}: {field} is not finite")
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise WaveformError(f"waveform {path} holds fewer than two points")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise WaveformError(f"waveform {path}: time runs back from {earlier:g} "
                                f"to {later:g} s")
    vectors = {name: list(columns[header.index(name)]) for name in wanted}
    if from_zero:
        if time[0] < 0:
            raise WaveformError(f"waveform {path} starts before time 0")
        if time[0] > 0:
            time.insert(0, 0.0)
            for values in vectors.values():
                values.insert(0, 0.0)
    return Waveform(str(path), time, vectors)


# ------------------------------------------------------------------------------
# Levels and crossings
# ------------------------------------------------------------------------------

def mean(wave, name, start, stop):
    times, values = wave.span(name, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2
               for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
    return area / (stop - start)


def end_value(wave, name, stop):
    return mean(wave, name, stop - END_WINDOW, stop)


def fall_time(wave, name, event, stop, level=FLOOR):
    """Time from the event until the vector first drops below level, or None."""
    times, values = wave.span(name, event, stop)
    if values[0] < level:
        return 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if v1 < level:
            return t0 + (t1 - t0) * (v0 - level) / (v0 - v1) - event
    return None


def rising_crossings(wave, name, reference, event, stop, fraction=0.5):
    """Times at which the vector rises through a fraction of the reference vector.

    Points exactly on the level keep the side the vector was on, so a start at
    zero on a supply of zero is no crossing.
    """
    times, values = wave.span(name, event, stop)
    _, levels = wave.span(reference, event, stop)
    above = None
    crossings = []
    previous = None
    for moment, value, level in zip(times, values, levels):
        difference = value - fraction * level
        if difference == 0:
            continue
        now = difference > 0
        if now and above is False:
            t0, d0 = previous
            crossings.append(t0 + (moment - t0) * -d0 / (difference - d0))
        above = now
        previous = (moment, difference)
    return crossings


def lead_time(wave, hold, bias, supply, event, stop):
    """Time from the bias loop's last start to the hold's last release, or None.

    Both are the last rising crossings of half the supply in the segment, the
    ones after which each stays high. A negative lead means the hold released
    before the bias loop ran.
    """
    releases = rising_crossings(wave, hold, supply, event, stop)
    starts = rising_crossings(wave, bias, supply, event, stop)
    if not releases or not starts:
        return None
    return releases[-1] - starts[-1]


# ------------------------------------------------------------------------------
# Settling of one segment
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Settling:
    end: float
    settle: float | None
    overshoot: float | None
    excursion: float | None


def deviation(value, end):
    return abs(value / end - 1)


def settling_time(times, values, end, band=BAND):
    """Time from the first point to the last instant outside the band, or 0."""
    outside = [index for index, value in enumerate(values) if deviation(value, end) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        return times[last] - times[0]
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    edge = end * (1 + band) if v0 > end else end * (1 - band)
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - times[0]


def excursion(values, end, band=BAND):
    """Largest deviation in percent once the band is first reached, or None.

    The band counts as reached in the interval where the straight line between
    two points meets it, so a swing straight across the band still counts.
    """
    low, high = end * (1 - band), end * (1 + band)
    if deviation(values[0], end) <= band:
        arrival = 0
    else:
        arrival = None
        for index, (v0, v1) in enumerate(zip(values, values[1:])):
            if max(v0, v1) >= low and min(v0, v1) <= high:
                arrival = index + 1
                break
        if arrival is None:
            return None
    return max(deviation(value, end) for value in values[arrival:]) * 100


def settling(wave, name, event, stop):
    """End value, settling time, overshoot and excursion of one segment.

    No settling time is given towards an end value outside the start-up
    window, and no relative figure towards one below the floor.
    """
    end = end_value(wave, name, stop)
    times, values = wave.span(name, event, stop)
    settle = None
    if WINDOW[0] < end < WINDOW[1]:
        settle = settling_time(times, values, end)
    if end < FLOOR:
        return Settling(end, settle, None, None)
    overshoot = (max(values) / end - 1) * 100
    return Settling(end, settle, overshoot, excursion(values, end))


def worst(results, field):
    """Largest figure of a field over the cases, or None if any case lacks it."""
    values = [getattr(result, field) for result in results.values()]
    if not values or any(value is None for value in values):
        return None
    return max(values)


# ------------------------------------------------------------------------------
# Stimulus schedule
# ------------------------------------------------------------------------------

HIGH = "{vdd}"


@dataclass(frozen=True)
class Case:
    name: str
    event: float
    stop: float


class Schedule:
    """Supply and enable levels of one transient, and its case segments.

    EN is driven at the supply's level while enabled, as a pin of the same
    chip would be. Edges follow one another, so EN's PWL is that product
    exactly.
    """

    def __init__(self):
        self.now = 0.0
        self.level = "0"
        self.enabled = True
        self.supply = [(0.0, "0")]
        self.enable = [(0.0, "0")]
        self.cases = []

    def pin(self):
        return self.level if self.enabled else "0"

    def edge(self, duration, level=None, enabled=None):
        start = self.now
        supply_before, pin_before = self.level, self.pin()
        if level is not None:
            self.level = level
        if enabled is not None:
            self.enabled = enabled
        self.now = start + duration
        add_point(self.supply, start, supply_before)
        add_point(self.supply, self.now, self.level)
        add_point(self.enable, start, pin_before)
        add_point(self.enable, self.now, self.pin())

    def wait(self, duration):
        self.now += duration

    def case(self, name, event, duration):
        """A case from event to event + duration, which must not lie behind."""
        if event + duration < self.now or (self.cases and event < self.cases[-1].stop):
            raise WaveformError(f"case {name} overlaps the schedule before it")
        if any(case.name == name for case in self.cases):
            raise WaveformError(f"case {name} appears twice")
        self.cases.append(Case(name, event, event + duration))
        self.now = event + duration

    @property
    def stop(self):
        return self.now


def add_point(points, moment, level):
    last_moment, last_level = points[-1]
    if moment < last_moment:
        raise WaveformError(f"PWL point at {moment:g} s lies before {last_moment:g} s")
    if moment == last_moment:
        if level != last_level:
            raise WaveformError(f"PWL steps from {last_level} to {level} at {moment:g} s")
        return
    points.append((moment, level))


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.9g} {level}" for moment, level in points) + ")"
