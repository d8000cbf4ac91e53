"""Trim code measurements"""

from typing import Dict, List, Optional, Tuple

from measure.waveform import average, rising_edges

TARGET_HZ = 1.0e6
BOUNDING_STEPS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]
CHECKED_STEPS = [(0, 1), (31, 32)]
FIT_CODES = (0, 1, 31, 32, 63)
AGREEMENT_PCT = 0.1

# Units of each switched group; the base group is always on
GROUP_UNITS = {"base": 95, 0: 1, 1: 2, 2: 4, 3: 8, 4: 16, 5: 32}


def best_measured(frequencies: Dict[int, float], target: float = TARGET_HZ):
    """(code, error in %) of the measured code nearest the target."""
    if not frequencies:
        raise ValueError("no measured code")
    code = min(frequencies, key=lambda key: (abs(frequencies[key] - target), key))
    return code, 100.0 * abs(frequencies[code] / target - 1.0)


def largest_step(frequencies: Dict[int, float], pairs=BOUNDING_STEPS) -> float:
    """Largest relative frequency step in %, over the given code pairs, in either direction."""
    missing = [pair for pair in pairs if pair[0] not in frequencies or pair[1] not in frequencies]
    if missing:
        raise ValueError(f"codes of the steps {missing} were not measured")
    return max(100.0 * abs(frequencies[high] / frequencies[low] - 1.0) for low, high in pairs)


def period_codes(time, osc, bits, vdd):
    """(code, start, period) of each whole OSC period, the code read from the trim pins at mid-period.

    bits holds the six trim pin waveforms, TRIM0 first.
    """
    if len(bits) != 6:
        raise ValueError(f"six trim pins are needed, {len(bits)} were given")
    edges = rising_edges(time, osc, vdd)
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} OSC rising edges, no whole period")
    found = []
    for start, stop in zip(edges, edges[1:]):
        middle = 0.5 * (start + stop)
        index = next(i for i, when in enumerate(time) if when >= middle)
        code = sum(1 << bit for bit, values in enumerate(bits) if values[index] > 0.5 * vdd)
        found.append((code, start, stop - start))
    return found


def settled_frequencies(periods) -> Dict[int, float]:
    """Frequency of each code from its last period that follows a period at the same code.

    The period in which a code change lands is disturbed, so only a second period counts.
    """
    found = {}
    for (before, _, _), (code, _, period) in zip(periods, periods[1:]):
        if code == before:
            found[code] = 1.0 / period
    if not found:
        raise ValueError("no code ran for two periods")
    return found


def best_bracketed(frequencies: Dict[int, float], target: float = TARGET_HZ):
    """(code, error in %) of the best code, once measured neighbours show that no other code is nearer.

    The target must lie between two adjacent measured codes, or beyond code 0 or code 63.
    """
    code, error = best_measured(frequencies, target)
    low = [c for c in frequencies if frequencies[c] <= target]
    high = [c for c in frequencies if frequencies[c] >= target]
    bracketed = any(c + 1 in frequencies and frequencies[c + 1] >= target for c in low)
    beyond = 0 in high or 63 in low
    if not (bracketed or beyond):
        raise ValueError(f"no two adjacent measured codes lie either side of {target * 1e-6:g} MHz")
    return code, error


def measured_window(periods, code: int) -> Tuple[float, float]:
    """(start, stop) of the period that settled_frequencies measures for the code."""
    window = None
    for (before, _, _), (now, start, period) in zip(periods, periods[1:]):
        if now == code and before == code:
            window = (start, start + period)
    if window is None:
        raise ValueError(f"code {code} did not run for two periods")
    return window


def group_currents(time, sources, pull_downs, window, tolerance=0.35) -> Dict[object, float]:
    """Current of each group into DAC_OUT, averaged over the window: source switch less rail pull-down.

    sources and pull_downs map each group of GROUP_UNITS to its device current waveform.
    Every group must be on in the window, and each must carry its share of units within the
    tolerance, so that a swapped probe, a sign or a factor of two is refused.
    """
    missing = [group for group in GROUP_UNITS if group not in sources or group not in pull_downs]
    if missing:
        raise ValueError(f"no current waveform for the groups {missing}")
    start, stop = window
    found = {group: average(time, sources[group], start, stop) - average(time, pull_downs[group], start, stop)
             for group in GROUP_UNITS}
    unit = sum(found.values()) / sum(GROUP_UNITS.values())
    if unit <= 0.0:
        raise ValueError(f"the groups carry {unit * 1e9:.4g} nA a unit, not a positive current")
    for group, current in found.items():
        share = current / (unit * GROUP_UNITS[group])
        if abs(share - 1.0) > tolerance:
            raise ValueError(f"group {group} carries {current * 1e9:.4g} nA, {share:.2f} times its "
                             f"{GROUP_UNITS[group]} units of {unit * 1e9:.4g} nA")
    return found


def code_current(groups: Dict[object, float], code: int) -> float:
    """DAC current at a code: the base group and the groups of the set bits."""
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} is outside 0 to 63")
    return groups["base"] + sum(groups[bit] for bit in range(6) if (code >> bit) & 1)


def fit_period(frequencies: Dict[int, float], groups: Dict[object, float]) -> Tuple[float, float]:
    """(a, t_d) of the period 1/f = a / I + t_d, fitted by least squares on the simulated codes."""
    if len(frequencies) < 3:
        raise ValueError(f"{len(frequencies)} simulated codes, at least three are needed for the fit")
    points = [(1.0 / code_current(groups, code), 1.0 / frequency) for code, frequency in frequencies.items()]
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0.0:
        raise ValueError("the simulated codes all carry the same current")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if slope <= 0.0:
        raise ValueError(f"the period does not fall as the current rises (a = {slope:.4g})")
    return slope, mean_y - slope * mean_x


def derived_steps(groups: Dict[object, float], a: float, t_d: float) -> Dict[Tuple[int, int], float]:
    """Frequency step in % between each pair of adjacent codes, from the fitted period."""
    period = [a / code_current(groups, code) + t_d for code in range(64)]
    return {(code, code + 1): 100.0 * abs(period[code] / period[code + 1] - 1.0) for code in range(63)}


def step_agreement(frequencies: Dict[int, float], derived: Dict[Tuple[int, int], float],
                   pairs=CHECKED_STEPS) -> float:
    """Largest difference in % between the simulated and the derived steps of the pairs."""
    return max(abs(largest_step(frequencies, [pair]) - derived[pair]) for pair in pairs)


def step_max(frequencies: Dict[int, float], derived: Optional[Dict[Tuple[int, int], float]] = None,
             pairs=BOUNDING_STEPS) -> Tuple[float, Tuple[int, int]]:
    """(step in %, pair) of the largest step: the simulated bounding steps that ran and the derived ones.

    Without derived steps, every bounding step must have been simulated.
    """
    present = [pair for pair in pairs if pair[0] in frequencies and pair[1] in frequencies]
    if derived is None and len(present) < len(pairs):
        missing = [pair for pair in pairs if pair not in present]
        raise ValueError(f"the derived steps do not count and the bounding steps {missing} were not simulated")
    steps: List[Tuple[float, Tuple[int, int]]] = [(largest_step(frequencies, [pair]), pair) for pair in present]
    if derived is not None:
        steps += [(value, pair) for pair, value in derived.items()]
    if not steps:
        raise ValueError("no step was simulated or derived")
    return max(steps)
