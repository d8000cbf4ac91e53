"""Period jitter from .noise spectra"""

import math
from pathlib import Path

BOLTZMANN = 1.380649e-23
# Above this many multiples of 1/T the period's sinc weight is replaced by its average
EXACT_WEIGHT_LIMIT = 50.0
POINTS_PER_DECADE = 2000


class JitterDataError(ValueError):
    """A noise listing or operating point is missing, garbled or out of range."""


def read_spectrum(path, columns):
    """Return the frequency list and one list per column from a wrdata listing with vector names."""
    path = Path(path)
    if not path.is_file():
        raise JitterDataError(f"{path}: no such file, so the noise run wrote no spectrum")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise JitterDataError(f"{path}: empty listing")
    header = lines[0]
    wanted = ["frequency", *columns]
    if header != wanted:
        raise JitterDataError(f"{path}: expected columns {' '.join(wanted)}, got {' '.join(header)}")

    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(wanted):
            raise JitterDataError(f"{path}:{number}: expected {len(wanted)} numbers, got {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise JitterDataError(f"{path}:{number}: unreadable number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise JitterDataError(f"{path}:{number}: a value is not a number")
        if values[0] <= 0 or (rows and values[0] <= rows[-1][0]):
            raise JitterDataError(f"{path}:{number}: frequency {words[0]} does not rise from the row before")
        if any(value < 0 for value in values[1:]):
            raise JitterDataError(f"{path}:{number}: negative noise density or gain")
        rows.append(values)
    if len(rows) < 2:
        raise JitterDataError(f"{path}: fewer than two frequencies")
    return [row[0] for row in rows], {name: [row[k + 1] for row in rows] for k, name in enumerate(columns)}


def read_point(path, names):
    """Return {name: value} from 'name value' lines, requiring every name given."""
    path = Path(path)
    if not path.is_file():
        raise JitterDataError(f"{path}: no such file, so the operating point was not written")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise JitterDataError(f"{path}:{number}: expected 'NAME VALUE', got {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise JitterDataError(f"{path}:{number}: unreadable value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise JitterDataError(f"{path}:{number}: {words[0]} is not a number")
        found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise JitterDataError(f"{path}: lacks {', '.join(missing)}")
    return found


def _power_law_segment(f1, s1, f2, s2):
    """Integral of a power density that follows a power law between two points."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def band_power(frequencies, density):
    """Integral of density squared over the listed band, the density in units per root hertz."""
    power = [value * value for value in density]
    return sum(_power_law_segment(frequencies[k], power[k], frequencies[k + 1], power[k + 1])
               for k in range(len(frequencies) - 1))


def _interpolate(frequencies, power, f):
    """Power density at f, log-log between the listed points."""
    low, high = 0, len(frequencies) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequencies[middle] <= f:
            low = middle
        else:
            high = middle
    f1, f2, s1, s2 = frequencies[low], frequencies[high], power[low], power[high]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** (math.log(f / f1) / math.log(f2 / f1))


def comparator_noise(frequencies, output_density, gain):
    """Input-referred RMS noise: output noise over the whole band divided by the low-frequency gain.

    Dividing by the DC gain rather than point by point limits the input noise to the stage's own bandwidth.
    """
    if not gain[0] > 0:
        raise JitterDataError("the comparator's gain at the lowest frequency is zero")
    if abs(gain[1] / gain[0] - 1) > 0.01:
        raise JitterDataError(f"the comparator's gain is not flat at the lowest frequency ({gain[0]:.4g}, {gain[1]:.4g})")
    return math.sqrt(band_power(frequencies, output_density)) / gain[0]


def bandwidth(frequencies, gain):
    """First frequency at which the gain falls below its low-frequency value over root 2."""
    limit = gain[0] / math.sqrt(2)
    for k in range(1, len(frequencies)):
        if gain[k] < limit:
            fraction = (gain[k - 1] - limit) / (gain[k - 1] - gain[k])
            return frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** fraction
    raise JitterDataError("the comparator's gain never falls by 3 dB inside the listed band")


def charge_noise(frequencies, current_density, period):
    """RMS charge that a noise current puts on the ramp over one period.

    var(q) = integral of S_i(f) (sin(pi f T) / (pi f))^2 df, with S_i one-sided. Above
    EXACT_WEIGHT_LIMIT / T the weight is replaced by its average, 1 / (2 pi^2 f^2).
    """
    if not period > 0:
        raise JitterDataError(f"period {period:g} s is not positive")
    power = [value * value for value in current_density]
    limit = min(EXACT_WEIGHT_LIMIT / period, frequencies[-1])

    # Resample the low band finely, since the weight ripples every 1/T
    total = 0.0
    if frequencies[0] < limit:
        steps = max(2, int(math.log10(limit / frequencies[0]) * POINTS_PER_DECADE))
        grid = [frequencies[0] * (limit / frequencies[0]) ** (k / steps) for k in range(steps + 1)]
        values = [_interpolate(frequencies, power, f) * (math.sin(math.pi * f * period) / (math.pi * f)) ** 2 for f in grid]
        total += sum(0.5 * (values[k] + values[k + 1]) * (grid[k + 1] - grid[k]) for k in range(steps))

    # Take the high band with the averaged weight
    above = [(f, s) for f, s in zip(frequencies, power) if f > limit]
    if above:
        points = [(limit, _interpolate(frequencies, power, limit)), *above]
        weighted = [(f, s / (2 * math.pi ** 2 * f * f)) for f, s in points]
        total += sum(_power_law_segment(*weighted[k], *weighted[k + 1]) for k in range(len(weighted) - 1))
    return math.sqrt(total)


def period_jitter(comparator_volts, ramp_charge, ramp_current, ramp_capacitance, trip_level, temperature):
    """Return the period, its RMS jitter and each part, all in seconds.

    slope = I / C and T = C V_trip / I, the ramp time without the loop delay.
    comparator part = v_n / slope, ramp part = q_n / I, reset part = sqrt(kT / C) / slope,
    and the parts are independent, so they add in power.
    """
    for name, value in (("ramp current", ramp_current), ("ramp capacitance", ramp_capacitance), ("trip level", trip_level)):
        if not value > 0:
            raise JitterDataError(f"{name} {value:g} is not positive")
    slope = ramp_current / ramp_capacitance
    parts = {
        "comparator": comparator_volts / slope,
        "ramp": ramp_charge / ramp_current,
        "reset": math.sqrt(BOLTZMANN * (temperature + 273.15) / ramp_capacitance) / slope,
    }
    return {"period": ramp_capacitance * trip_level / ramp_current, "slope": slope,
            "total": math.sqrt(sum(value * value for value in parts.values())), **parts}
