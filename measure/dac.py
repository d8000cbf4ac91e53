"""Trim DAC linearity figures."""

import math
from dataclasses import dataclass, field
from pathlib import Path

CODES = 64
DIRECTIONS = ("up", "down")
SOLVES = ("fresh", "chained", "resolved")
GATE_TOLERANCE = 1e-3


class DacDataError(ValueError):
    """The code listing is missing, garbled or incomplete."""


@dataclass
class Listing:
    reference: float
    passes: dict
    gates: dict
    solves: dict = field(default_factory=dict)


def _number(text, path, number, line):
    try:
        value = float(text)
    except ValueError:
        raise DacDataError(f"{path}:{number}: unreadable number {text!r} in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise DacDataError(f"{path}:{number}: {text} is not a number")
    return value


def read_codes(path):
    """Return the Listing of a 'reference GATE' line and 'up|down CODE AMPS GATE SOLVE' lines.

    An 'error ...' line, written by the deck when it finds a fault, fails the listing.
    """
    path = Path(path)
    if not path.is_file():
        raise DacDataError(f"{path}: no such file, so the DAC bench wrote no code listing")

    reference = None
    found = {direction: {} for direction in DIRECTIONS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue

        # Stop on a fault the deck found
        if words[0] == "error":
            raise DacDataError(f"{path}:{number}: the DAC bench found a fault: {' '.join(words[1:])}")

        # Take the fresh code-0 GATE
        if words[0] == "reference":
            if len(words) != 2 or reference is not None:
                raise DacDataError(f"{path}:{number}: expected one 'reference GATE' line, got {line.strip()!r}")
            reference = _number(words[1], path, number, line)
            continue

        if len(words) != 5 or words[0] not in DIRECTIONS or words[4] not in SOLVES:
            raise DacDataError(f"{path}:{number}: expected 'up|down CODE CURRENT GATE fresh|chained|resolved', "
                               f"got {line.strip()!r}")
        try:
            code = int(words[1])
        except ValueError:
            raise DacDataError(f"{path}:{number}: unreadable code in {line.strip()!r}") from None
        if not 0 <= code < CODES:
            raise DacDataError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
        if code in found[words[0]]:
            raise DacDataError(f"{path}:{number}: code {code} listed twice in the {words[0]} pass")
        current = _number(words[2], path, number, line)
        gate = _number(words[3], path, number, line)
        found[words[0]][code] = (current, gate, words[4])

    if reference is None:
        raise DacDataError(f"{path}: no 'reference GATE' line, so no point can be checked against the fresh solution")

    # Require every code in both passes
    for direction in DIRECTIONS:
        missing = [code for code in range(CODES) if code not in found[direction]]
        if missing:
            shown = ", ".join(map(str, missing[:8])) + (" ..." if len(missing) > 8 else "")
            raise DacDataError(f"{path}: the {direction} pass lacks codes {shown}")

    # Only the sweep's first point is solved fresh by the sweep itself
    for direction in DIRECTIONS:
        for code, (_, _, solve) in found[direction].items():
            first = direction == "up" and code == 0
            if (solve == "fresh") != first:
                raise DacDataError(f"{path}: code {code} of the {direction} pass is marked {solve}, "
                                   "but only up 0 starts the sweep from scratch")

    return Listing(
        reference=reference,
        passes={direction: [found[direction][code][0] for code in range(CODES)] for direction in DIRECTIONS},
        gates={direction: [found[direction][code][1] for code in range(CODES)] for direction in DIRECTIONS},
        solves={direction: [found[direction][code][2] for code in range(CODES)] for direction in DIRECTIONS},
    )


def check_gates(listing):
    """Fail on any point whose GATE lies more than 1 mV from the fresh code-0 solution."""
    for direction in DIRECTIONS:
        for code, gate in enumerate(listing.gates[direction]):
            if abs(gate - listing.reference) > GATE_TOLERANCE:
                raise DacDataError(f"no true operating point at code {code} of the {direction} pass: GATE "
                                   f"{gate:.6f} V against {listing.reference:.6f} V at code 0, after a fresh solve")


def fresh_solves(listing):
    """Count the points solved again from scratch."""
    return sum(solve == "resolved" for direction in DIRECTIONS for solve in listing.solves[direction])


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


def figures(listing):
    """Return dnl_lsb, nonmonotonic, lsb_na and fresh_solves over both passes."""
    check_gates(listing)
    passes = listing.passes
    return {
        "dnl_lsb": max(abs(value) for direction in DIRECTIONS for value in dnl(passes[direction])),
        "nonmonotonic": sum(falling_steps(passes[direction]) for direction in DIRECTIONS),
        "lsb_na": (passes["up"][1] - passes["up"][0]) * 1e9,
        "fresh_solves": fresh_solves(listing),
    }
