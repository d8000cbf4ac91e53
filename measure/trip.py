"""Trip voltage of the comparator block bench"""

import re
from typing import Dict, Iterable, Tuple

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TripDataError(Exception):
    pass


def printed_values(text: str, names: Iterable[str]) -> Dict[str, float]:
    """Values that ngspice printed as 'name = value', one a line; every name must be there."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s+=\s+({NUMBER})\s*$", text, re.M)
        if not matches:
            raise TripDataError(f"{name} not printed")
        found[name] = float(matches[-1])
    return found


def corner_shifts(trip: Dict[Tuple[str, float], float], diode: Dict[Tuple[str, float], float],
                  reference: str = "tt") -> Dict[Tuple[str, float], Tuple[float, float, float]]:
    """Shift of V_trip from the reference corner at the same temperature, split in two.

    Returns (total, diode part, rest) for every corner and temperature in trip. The diode
    part is the shift of the diode's own VGS, the rest is what every other device adds.
    """
    shifts = {}
    for (corner, temp), value in trip.items():
        if (reference, temp) not in trip or (reference, temp) not in diode or (corner, temp) not in diode:
            raise TripDataError(f"no {reference} or diode value for {corner} at {temp:g} C")
        total = value - trip[(reference, temp)]
        part = diode[(corner, temp)] - diode[(reference, temp)]
        shifts[(corner, temp)] = (total, part, total - part)
    return shifts


def trip_table(loops: Dict[Tuple[str, float], Dict[str, float]],
               shifts: Dict[Tuple[str, float], Tuple[float, float, float]]) -> str:
    """Simple reStructuredText table of V_trip, its split shift and the loop delay."""
    header = ["Corner", "Temp (C)", "V_trip (V)", "Shift (mV)", "Diode (mV)", "Rest (mV)", "t_d (ns)", "Period (us)"]
    rows = []
    for key, value in loops.items():
        if key not in shifts:
            raise TripDataError(f"no shift for {key[0]} at {key[1]:g} C")
        if any(name not in value for name in ("vtrip", "delay_ns", "period_us")):
            raise TripDataError(f"missing figures for {key[0]} at {key[1]:g} C")
        total, part, rest = shifts[key]
        rows.append([key[0], f"{key[1]:g}", f"{value['vtrip']:.4f}", f"{total * 1e3:+.1f}", f"{part * 1e3:+.1f}",
                     f"{rest * 1e3:+.1f}", f"{value['delay_ns']:.1f}", f"{value['period_us']:.4f}"])
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule]) + "\n"
