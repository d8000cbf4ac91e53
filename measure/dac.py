"""Trim DAC linearity figures."""

import math
from pathlib import Path

CODES = 64
DIRECTIONS = ("up", "down")


class DacDataError(ValueError):
    """The code listing is missing, garbled or incomplete."""


def read_codes(path):
    """Return {direction: [current per code]} from a listing of 'up|down CODE AMPS' lines."""
    path = Path(path)
    if not path.is_file():
        raise DacDataError(f"{path}: no such file, so the DAC bench wrote no code listing")

    found = {direction: {} for direction in DIRECTIONS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or words[0] not in DIRECTIONS:
            raise DacDataError(f"{path}:{number}: expected 'up|down CODE CURRENT', got {line.strip()!r}")
        try:
            code = int(words[1])
            current = float(words[2])
        except ValueError:
            raise DacDataError(f"{path}:{number}: unreadable code or current in {line.strip()!r}") from None
        if not 0 <= code < CODES:
            raise DacDataError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
        if not math.isfinite(current):
            raise DacDataError(f"{path}:{number}: current {words[2]} is not a number")
        if code in found[words[0]]:
            raise DacDataError(f"{path}:{number}: code {code} listed twice in the {words[0]} pass")
        found[words[0]][code] = current

    # Require every code in both passes
    for direction in DIRECTIONS:
        missing = [code for code in range(CODES) if code not in found[direction]]
        if missing:
            shown = ", ".join(map(str, missing[:8])) + (" ..." if len(missing) > 8 else "")
            raise DacDataError(f"{path}: the {direction} pass lacks codes {shown}")
    return {direction: [found[direction][code] for code in range(CODES)] for direction in DIRECTIONS}


def lsb(currents):
    """Return the pass's average step, (I63 - I0) / 63."""
    step = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not step > 0:
        raise DacDataError(f"full-scale current {currents[-1]:.4g} A is not above zero-scale {currents[0]:.4g} A")
    return step


def dnl(currents):
    """Return each step's DNL in LSB, step k from code k - 1 to code k."""
    average = lsb(currents)
    return [(currents[k] - currents[k - 1]) / average - 1 for k in range(1, len(currents))]


def falling_steps(currents):
    """Count the steps where the current falls as the code rises."""
    return sum(1 for k in range(1, len(currents)) if currents[k] < currents[k - 1])


def figures(passes):
    """Return dnl_lsb, nonmonotonic and lsb_na over both passes."""
    return {
        "dnl_lsb": max(abs(value) for direction in DIRECTIONS for value in dnl(passes[direction])),
        "nonmonotonic": sum(falling_steps(passes[direction]) for direction in DIRECTIONS),
        "lsb_na": (passes["up"][1] - passes["up"][0]) * 1e9,
    }
