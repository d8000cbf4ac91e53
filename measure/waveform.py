"""Waveform measurements"""

import bisect
import math
import os
from typing import List, NamedTuple, Optional, Sequence


class Pulse(NamedTuple):
    rise: float
    fall: float

    @property
    def high_time(self) -> float:
        return self.fall - self.rise


class Event(NamedTuple):
    time: float
    reason: str


class FirstPeriod(NamedTuple):
    period: float
    settled: float
    error: float


class Waveform:
    def __init__(self, path: str, names: List[str], time: List[float], columns: List[List[float]]):
        self.path = path
        self.names = names
        self.time = time
        self._columns = dict(zip(names, columns))

    def column(self, name: str) -> List[float]:
        # Accept a bare node name for a saved voltage, v(node)
        wanted = name.lower()
        for candidate in (wanted, f"v({wanted})"):
            for key, values in self._columns.items():
                if key.lower() == candidate:
                    return values
        raise ValueError(f"{self.path}: no column {name!r} (columns: {', '.join(self.names)})")

    def __getitem__(self, name: str) -> List[float]:
        return self.column(name)


def read_wrdata(path: str) -> Waveform:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.split() for line in handle]
    lines = [(number, fields) for number, fields in enumerate(lines, start=1) if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Check the header
    header_number, header = lines[0]
    if header[0].lower() != "time":
        raise ValueError(f"{path}: line {header_number}: header must start with 'time', not {header[0]!r}")
    names = header[1:]
    if not names:
        raise ValueError(f"{path}: line {header_number}: no signal columns")
    if any(name.lower() == "time" for name in names):
        raise ValueError(f"{path}: line {header_number}: more than one time column (set wr_singlescale)")

    # Parse the rows
    time: List[float] = []
    columns: List[List[float]] = [[] for _ in names]
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number}: non-numeric value in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}: line {number}: non-finite value in {' '.join(fields)!r}")
        if time and row[0] <= time[-1]:
            raise ValueError(f"{path}: line {number}: time {row[0]!r} does not increase (previous {time[-1]!r})")
        time.append(row[0])
        for column, value in zip(columns, row[1:]):
            column.append(value)

    if len(time) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    return Waveform(path, names, time, columns)


def _check(time: Sequence[float], values: Sequence[float]) -> None:
    if len(time) != len(values):
        raise ValueError(f"time has {len(time)} points but the signal has {len(values)}")
    if len(time) < 2:
        raise ValueError("a signal needs at least two points")


def _crossings_with_index(time, values, level):
    # Yield (time, direction, index) each time the signal changes side of the level.
    # A sample exactly on the level counts as above it.
    above = values[0] >= level
    for index in range(len(values) - 1):
        next_above = values[index + 1] >= level
        if next_above != above:
            v0, v1 = values[index], values[index + 1]
            t0, t1 = time[index], time[index + 1]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            yield when, ("rising" if next_above else "falling"), index
            above = next_above


def crossings(time: Sequence[float], values: Sequence[float], level: float,
              direction: str = "rising") -> List[float]:
    """Times at which the signal crosses the level, linearly interpolated."""
    _check(time, values)
    if direction not in ("rising", "falling", "both"):
        raise ValueError(f"direction must be rising, falling or both, not {direction!r}")
    return [when for when, sense, _ in _crossings_with_index(time, values, level)
            if direction == "both" or sense == direction]


def _window(edges: List[float], start: Optional[float], stop: Optional[float]) -> List[float]:
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    return [edge for edge in edges if low <= edge <= high]


def rising_edges(time, values, vdd, start=None, stop=None) -> List[float]:
    """Rising edges at half of VDD inside [start, stop]."""
    return _window(crossings(time, values, 0.5 * vdd, "rising"), start, stop)


def periods(time, values, vdd, start=None, stop=None) -> List[float]:
    """Whole periods between consecutive rising edges inside the window."""
    edges = rising_edges(time, values, vdd, start, stop)
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def mean_period(time, values, vdd, start=None, stop=None) -> float:
    """Mean of the whole periods inside the window."""
    edges = rising_edges(time, values, vdd, start, stop)
    if len(edges) < 2:
        raise ValueError(f"no whole period between {start} and {stop} ({len(edges)} rising edges)")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def frequency(time, values, vdd, start=None, stop=None) -> float:
    """Frequency from the whole periods inside the window."""
    return 1.0 / mean_period(time, values, vdd, start, stop)


def pulses(time, values, vdd, start=None, stop=None) -> List[Pulse]:
    """High pulses at half of VDD whose rise lies inside the window.

    A pulse still high at the end of the record is left out.
    """
    _check(time, values)
    found = []
    rise = None
    for when, sense, _ in _crossings_with_index(time, values, 0.5 * vdd):
        if sense == "rising":
            rise = when
        elif rise is not None:
            found.append(Pulse(rise, when))
            rise = None
    return [pulse for pulse in found if pulse.rise in _window([pulse.rise], start, stop)]


def high_times(time, values, vdd, start=None, stop=None) -> List[float]:
    """High times of the pulses whose rise lies inside the window."""
    return [pulse.high_time for pulse in pulses(time, values, vdd, start, stop)]


def runts(time, values, vdd, settled_high_time, start=None, stop=None) -> List[Event]:
    """Runts on OSC or CLKOUT.

    An excursion past half of VDD is a runt when it does not reach 90% of VDD
    (rising) or 10% of VDD (falling), or when it lasts less than half of the
    settled OSC high time. Each excursion is counted once. The last excursion
    is judged on its level only, and only if the record runs on for at least
    the settled high time.
    """
    _check(time, values)
    if settled_high_time <= 0:
        raise ValueError(f"settled high time must be positive, not {settled_high_time}")
    edges = list(_crossings_with_index(time, values, 0.5 * vdd))
    found = []
    for position, (when, sense, index) in enumerate(edges):
        if when not in _window([when], start, stop):
            continue
        closed = position + 1 < len(edges)
        if closed:
            end_time, _, end_index = edges[position + 1]
        else:
            end_time, end_index = time[-1], len(values) - 1
            if end_time - when < settled_high_time:
                continue
        segment = values[index + 1:end_index + 1]

        # Check the swing
        reasons = []
        if sense == "rising" and max(segment) < 0.9 * vdd:
            reasons.append(f"peaks at {max(segment):.4g} V")
        if sense == "falling" and min(segment) > 0.1 * vdd:
            reasons.append(f"dips to {min(segment):.4g} V")

        # Check the duration
        duration = end_time - when
        if closed and duration < 0.5 * settled_high_time:
            state = "high" if sense == "rising" else "low"
            reasons.append(f"{state} for {duration * 1e9:.4g} ns")

        if reasons:
            found.append(Event(when, f"{sense} excursion " + " and ".join(reasons)))
    return found


def clkout_glitches(time, osc, clkout, vdd, start=None, stop=None, tolerance=0.10) -> List[Event]:
    """CLKOUT pulses that do not copy the OSC pulse under them.

    A CLKOUT pulse is a glitch when no OSC pulse overlaps it, or when its high
    time differs from that of the OSC pulse it overlaps most by more than the
    tolerance (a fraction of the OSC high time).
    """
    osc_pulses = pulses(time, osc, vdd)
    found = []
    for pulse in pulses(time, clkout, vdd, start, stop):
        best = None
        best_overlap = 0.0
        for candidate in osc_pulses:
            overlap = min(pulse.fall, candidate.fall) - max(pulse.rise, candidate.rise)
            if overlap > best_overlap:
                best, best_overlap = candidate, overlap
        if best is None:
            found.append(Event(pulse.rise, "no OSC pulse under it"))
            continue
        error = pulse.high_time / best.high_time - 1.0
        if abs(error) > tolerance:
            found.append(Event(pulse.rise, f"high time {pulse.high_time * 1e9:.4g} ns against "
                                           f"{best.high_time * 1e9:.4g} ns on OSC ({100 * error:+.3g}%)"))
    return found


def first_rise_after(time, values, level, after) -> Optional[float]:
    """First rising crossing of the level after the reference time, or None."""
    for when in crossings(time, values, level, "rising"):
        if when > after:
            return when
    return None


def nth_rising_edge(time, values, vdd, after, count) -> Optional[float]:
    """The count-th rising edge (1 is the first) after the reference time, or None."""
    if count < 1:
        raise ValueError(f"edge count must be at least 1, not {count}")
    edges = [edge for edge in rising_edges(time, values, vdd) if edge > after]
    return edges[count - 1] if len(edges) >= count else None


def edges_before(time, values, vdd, after, event) -> int:
    """Number of rising edges after the reference time and up to the event.

    With CLK_READY's rise as the event, this is the OSC edge that raised it.
    """
    return len([edge for edge in rising_edges(time, values, vdd) if after < edge <= event])


def rose_within(time, values, vdd, start, window) -> bool:
    """Whether the signal rises through half of VDD within the window after start."""
    return any(start < edge <= start + window for edge in rising_edges(time, values, vdd))


def first_period(time, values, vdd, after) -> Optional[float]:
    """The first whole period after the reference time, or None."""
    edges = [edge for edge in rising_edges(time, values, vdd) if edge > after]
    return edges[1] - edges[0] if len(edges) >= 2 else None


def first_period_error(time, values, vdd, after, settle_start, settle_stop) -> Optional[FirstPeriod]:
    """First period after the reference time against the settled mean period.

    The error is a signed fraction, positive when the first period is long.
    Returns None when there is no whole period after the reference time.
    """
    settled = mean_period(time, values, vdd, settle_start, settle_stop)
    period = first_period(time, values, vdd, after)
    if period is None:
        return None
    return FirstPeriod(period, settled, period / settled - 1.0)


def average(time, values, start, stop) -> float:
    """Time average of the signal from start to stop, by the trapezoidal rule."""
    _check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"average window {start} to {stop} lies outside the record {time[0]} to {time[-1]}")

    def value_at(when):
        index = min(max(bisect.bisect_right(time, when) - 1, 0), len(time) - 2)
        t0, t1 = time[index], time[index + 1]
        return values[index] + (values[index + 1] - values[index]) * (when - t0) / (t1 - t0)

    # Integrate over the samples inside, plus the two interpolated ends
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, value_at(start))]
    points += [(time[index], values[index]) for index in range(first, last)]
    points.append((stop, value_at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def average_over_periods(time, values, osc, vdd, start=None, stop=None) -> float:
    """Average of a signal (a supply current) between the first and last OSC rising edges in the window."""
    edges = rising_edges(time, osc, vdd, start, stop)
    if len(edges) < 2:
        raise ValueError(f"no whole OSC period between {start} and {stop} ({len(edges)} rising edges)")
    return average(time, values, edges[0], edges[-1])
