"""Latch-up and wide-metal spacing measurements"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LATCHUP_REACH = 20.0

# Look this far past each rule's space for the closest neighbour
PROBE = 1.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    number: tuple
    width: float
    run: float
    space: float


# Spacing beside wide lines: the line is wider than width and runs alongside for more than run
WIDE_RULES = [
    WideRule("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    *[rule for level, number in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
      for rule in (WideRule(f"M{level}.e", f"Metal{level}", number, 0.39, 1.0, 0.24),
                   WideRule(f"M{level}.f", f"Metal{level}", number, 10.0, 10.0, 0.6))],
    WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    flat = db.Region(top.begin_shapes_rec(index))
    flat.merge()
    return flat


def circle(radius, dbu, points=64):
    # Inscribe the polygon, so the reach it gives is never longer than the radius
    steps = [2 * math.pi * i / points for i in range(points)]
    return db.Polygon([db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a)))
                       for a in steps])


def latchup(layout, top):
    """Farthest distance in um from any part of an N+ area outside a well to a substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    ties = ties.not_interacting(region(layout, top, GATPOLY))

    if nplus.is_empty():
        return 0.0, nplus, ties
    if ties.is_empty():
        return math.inf, nplus, ties

    # Bisect on the reach of the ties until it covers every N+ area
    dbu = layout.dbu
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu * 1.01
    while high - low > 0.005:
        middle = (low + high) / 2
        if (nplus - ties.minkowski_sum(circle(middle, dbu))).is_empty():
            high = middle
        else:
            low = middle
    return high, nplus, ties


def wide_spacing(layout, top, rule, probe=PROBE):
    """Closest space in um beside a line of the rule's width over the rule's run, and the count under the rule."""
    metal = region(layout, top, rule.number)
    if metal.is_empty():
        return None, 0
    dbu = layout.dbu
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0

    # Keep the spaces that have a wide line on one side at least. A separation check against the
    # wide lines alone would miss two wide lines side by side, whose edges coincide with both inputs.
    run = round(rule.run / dbu) + 1
    reach = round((rule.space + probe) / dbu)
    edges = wide.edges()
    pairs = [pair for pair in metal.space_check(reach, False, db.Region.Euclidian, None, run).each()
             if not (db.Edges([pair.first]) & edges).is_empty() or not (db.Edges([pair.second]) & edges).is_empty()]
    if not pairs:
        return None, 0
    spaces = [pair.distance() * dbu for pair in pairs]
    under = sum(1 for space in spaces if space < rule.space - 1e-9)
    return min(spaces), under


def check(path, log=print):
    layout, top = read_layout(path)
    log(f"rules: {path}, top cell {top.name}")
    failures = []

    # Check that every N+ area outside a well sits near a substrate tie
    worst, nplus, ties = latchup(layout, top)
    if nplus.is_empty():
        log(f"rules: LU.b no N+ area outside a well ({ties.count()} substrate ties)")
    else:
        log(f"rules: LU.b worst_um = {worst:.2f} over {nplus.count()} N+ areas and {ties.count()} "
            f"substrate ties (limit {LATCHUP_REACH:g})")
    if worst > LATCHUP_REACH:
        failures.append(f"LU.b: an N+ area lies {worst:.2f} um from the nearest substrate tie")

    # Check the space beside every wide line
    for rule in WIDE_RULES:
        space, under = wide_spacing(layout, top, rule)
        if space is None:
            log(f"rules: {rule.name} {rule.layer} has no metal within {rule.space + PROBE:g} um of a line "
                f"wider than {rule.width:g} um over a run above {rule.run:g} um")
            continue
        log(f"rules: {rule.name} {rule.layer} space_um = {space:.3f} beside lines wider than {rule.width:g} um "
            f"over runs above {rule.run:g} um (limit {rule.space:g}), {under} under")
        if under:
            failures.append(f"{rule.name}: {under} spaces under {rule.space:g} um on {rule.layer}, "
                            f"the closest {space:.3f} um")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/trim_array.gds")
    args = parser.parse_args()

    try:
        failures = check(args.gds)
    except LayoutError as error:
        print(f"rules: FAIL {error}")
        return 2
    for failure in failures:
        print(f"rules: FAIL {failure}")
    print(f"rules: {'FAIL' if failures else 'PASS'}, {len(failures)} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
