"""Trim code measurements"""

from typing import Dict

from measure.waveform import rising_edges

TARGET_HZ = 1.0e6
BOUNDING_STEPS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]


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
