"""Oscillator loop measurements"""

from typing import List, NamedTuple, Sequence

from measure.waveform import crossings, periods, rising_edges


class StepSettling(NamedTuple):
    step: float
    first_period: float
    settled_period: float
    error: float


def pulses_per_ramp(time, ramp, osc, vdd, level) -> List[int]:
    """OSC rising edges within each ramp.

    A ramp starts where RAMP rises through the level; the OSC edges counted
    for it are those up to the start of the next ramp. The last ramp, which
    has no successor, is left out.
    """
    if level <= 0:
        raise ValueError(f"ramp level must be positive, not {level}")
    starts = crossings(time, ramp, level, "rising")
    if len(starts) < 2:
        raise ValueError(f"fewer than two ramps cross {level} V")
    edges = rising_edges(time, osc, vdd)
    return [len([edge for edge in edges if start < edge <= stop]) for start, stop in zip(starts, starts[1:])]


def release_times(time, discharge, cmp, vdd) -> List[float]:
    """Time from each DISCHARGE rise to the following fall of CMP, both at half of VDD.

    A discharge with no CMP fall after it ends the list.
    """
    rises = crossings(time, discharge, 0.5 * vdd, "rising")
    falls = crossings(time, cmp, 0.5 * vdd, "falling")
    if not rises:
        raise ValueError("DISCHARGE never rises")
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            break
        found.append(later[0] - rise)
    if not found:
        raise ValueError("CMP never falls after a discharge")
    return found


def step_settling(time, osc, vdd, steps: Sequence[float], stop: float, settled_count=3) -> List[StepSettling]:
    """First whole period after each code step against the settled period of that step.

    Each step lasts until the next one (the last until stop). The settled
    period is the mean of the last settled_count whole periods of the step.
    """
    if settled_count < 1:
        raise ValueError(f"settled_count must be at least 1, not {settled_count}")
    bounds = list(steps) + [stop]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise ValueError(f"steps must rise and end before {stop}: {list(steps)}")
    found = []
    for start, end in zip(bounds, bounds[1:]):
        whole = periods(time, osc, vdd, start, end)
        if len(whole) < settled_count + 1:
            raise ValueError(f"the step at {start} s has {len(whole)} whole periods, fewer than {settled_count + 1}")
        settled = sum(whole[-settled_count:]) / settled_count
        found.append(StepSettling(start, whole[0], settled, whole[0] / settled - 1.0))
    return found


def largest_shift(values: Sequence[float]) -> float:
    """Largest relative departure of any value from their mean, as a fraction."""
    if len(values) < 2:
        raise ValueError(f"a shift needs at least two periods, not {len(values)}")
    mean = sum(values) / len(values)
    return max(abs(value / mean - 1.0) for value in values)
