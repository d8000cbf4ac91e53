"""Trim code measurements"""

from typing import Dict, List, NamedTuple, Sequence

from measure.waveform import periods, rising_edges

TARGET_HZ = 1.0e6
BOUNDING_STEPS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]


class Window(NamedTuple):
    code: int
    start: float
    stop: float


def schedule(codes: Sequence[int], start: float, length: float, first_extra: float = 0.0,
             scaled: bool = False) -> List[Window]:
    """Consecutive windows of one code each; the first one is longer by first_extra.

    With scaled, a window is length times 95 / (95 + code), so every window holds
    about the same number of periods of the nominal DAC.
    """
    if length <= 0:
        raise ValueError(f"window length must be positive, not {length}")
    found = []
    when = start
    for index, code in enumerate(codes):
        if not 0 <= code <= 63:
            raise ValueError(f"code {code} lies outside 0 to 63")
        size = length * 95.0 / (95.0 + code) if scaled else length
        stop = when + size + (first_extra if index == 0 else 0.0)
        found.append(Window(code, when, stop))
        when = stop
    return found


def code_frequencies(time, osc, vdd, windows: Sequence[Window], settled_count: int = 1) -> Dict[int, float]:
    """Frequency of each code from the last settled_count whole periods of its window.

    Only periods that start after the window opens count, so the period in which
    the code changed is never used.
    """
    found = {}
    for window in windows:
        whole = periods(time, osc, vdd, window.start, window.stop)
        if len(whole) < settled_count:
            raise ValueError(f"code {window.code}: {len(whole)} whole periods between {window.start} and "
                             f"{window.stop} s, fewer than {settled_count}")
        found[window.code] = settled_count / sum(whole[-settled_count:])
    return found


def sequenced_frequencies(time, osc, vdd, codes: Sequence[int], skip: int = 1) -> Dict[int, float]:
    """Frequency of each code when codes[p] runs from OSC rising edge p to edge p + 1.

    Positions before skip (the wake-up) are left out; a code met twice keeps its
    later period.
    """
    edges = rising_edges(time, osc, vdd)
    if len(edges) < len(codes):
        raise ValueError(f"{len(edges)} OSC rising edges, but {len(codes)} are needed for {len(codes) - 1} periods")
    found = {}
    for position in range(max(1, skip), len(codes)):
        found[codes[position]] = 1.0 / (edges[position] - edges[position - 1])
    return found


def estimate_code(frequencies: Dict[int, float], target: float = TARGET_HZ) -> int:
    """Code whose frequency, interpolated linearly between the measured codes, lies nearest the target."""
    known = sorted(frequencies.items())
    if len(known) < 2:
        raise ValueError("an estimate needs at least two measured codes")

    def interpolate(code):
        for (low, f_low), (high, f_high) in zip(known, known[1:]):
            if low <= code <= high:
                return f_low + (f_high - f_low) * (code - low) / (high - low)
        (low, f_low), (high, f_high) = (known[0], known[1]) if code < known[0][0] else (known[-2], known[-1])
        return f_low + (f_high - f_low) * (code - low) / (high - low)

    return min(range(64), key=lambda code: (abs(interpolate(code) - target), code))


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
