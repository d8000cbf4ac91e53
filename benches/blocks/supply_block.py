"""Supply split of the comparator loop at one corner"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/blocks"))

from comparator_block import CORNERS, corner_deck, run  # noqa: E402
from measure.supply import SupplyDataError, sensitivity_rows, supply_spread  # noqa: E402
from measure.trip import TripDataError, printed_values  # noqa: E402

DECK = ROOT / "benches/blocks/supply_block.sp"
SUPPLIES = [1.08, 1.2, 1.32]
FIGURES = ["period_ns", "ramp_ns", "td_ns", "vtrip", "idac_na", "iramp_na", "iref_na", "dac_out", "dac_decision",
           "x_decision", "vref"]
# Blocks whose supply each group sweeps; the others stay at 1.2 V
GROUPS = {
    "all": ["vdac", "vcomparator", "vdivider", "vpulse"],
    "dac": ["vdac"],
    "comparator": ["vcomparator"],
    "divider": ["vdivider"],
    "pulse": ["vpulse"],
}


def supply_deck(text, process, cap, temp, swept, vdd):
    """The deck at the corner, with the swept blocks at vdd and the rest at 1.2 V."""
    text = corner_deck(text, process, cap, vdd, temp)
    for name in GROUPS["all"]:
        level = vdd if name in swept else 1.2
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={level:g}", text, flags=re.M)
        if count != 1:
            raise TripDataError(f"no .param {name} line in the bench deck")
    return text


def point(corner, group, vdd, temp, work):
    process, cap, _ = CORNERS[corner]
    print(f"running {corner} at {temp:g} C, {group} at {vdd:g} V", flush=True)
    deck = supply_deck(DECK.read_text(), process, cap, temp, GROUPS[group], vdd)
    return printed_values(run(work / f"{corner}_{temp:g}_{group}_{vdd:g}", deck), FIGURES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold", choices=list(CORNERS))
    parser.add_argument("--temp", type=float, default=0)
    parser.add_argument("--groups", nargs="+", default=list(GROUPS), choices=list(GROUPS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build/blocks/supply")
    args = parser.parse_args()

    # Run every group at every supply
    points = [(group, vdd) for group in args.groups for vdd in SUPPLIES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: point(args.corner, *item, args.temp, args.work), points))
    runs = dict(zip(points, results))

    # Print each figure at the three supplies and its change over the range
    print()
    print(f"{args.corner} at {args.temp:g} C, change from 1.08 to 1.32 V over the 1.2 V value")
    print(f"{'group':11} {'figure':13} {'1.08 V':>11} {'1.2 V':>11} {'1.32 V':>11} {'change':>8}")
    for group, figure, change in sensitivity_rows(runs, args.groups, FIGURES):
        levels = " ".join(f"{runs[(group, vdd)][figure]:11.5g}" for vdd in SUPPLIES)
        print(f"{group:11} {figure:13} {levels} {100 * change:+7.2f}%")
    for group in args.groups:
        periods = {vdd: runs[(group, vdd)]["period_ns"] for vdd in SUPPLIES}
        print(f"{group}: period spread {100 * supply_spread(periods):.2f}%")


if __name__ == "__main__":
    try:
        main()
    except (TripDataError, SupplyDataError) as error:
        print(f"supply block bench failed: {error}", file=sys.stderr)
        sys.exit(1)
