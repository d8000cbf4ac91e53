"""Trim code measurements"""

from typing import Dict, Sequence

from measure.waveform import rising_edges

TARGET_HZ = 1.0e6
BOUNDING_STEPS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]


def sequenced_frequencies(time, osc, vdd, codes: Sequence[int], skip: int = 1, keep_last: bool = False) -> Dict[int, float]:
    """Frequency of each code when codes[p] runs from OSC rising edge p to edge p + 1.

    Positions before skip (the wake-up) are left out. A code met twice keeps its
    earlier period, or with keep_last its later one, which lets a run give each code
    two periods and measure the second, after the code change has settled.
    """
    edges = rising_edges(time, osc, vdd)
    if len(edges) < len(codes):
        raise ValueError(f"{len(edges)} OSC rising edges, but {len(codes)} are needed for {len(codes) - 1} periods")
    found = {}
    for position in range(max(1, skip), len(codes)):
        frequency = 1.0 / (edges[position] - edges[position - 1])
        if keep_last:
            found[codes[position]] = frequency
        else:
            found.setdefault(codes[position], frequency)
    return found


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
