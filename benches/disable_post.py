#!/usr/bin/env python3
"""Disable bench figures"""

import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import average, crossings, high_times, read_wrdata, runts  # noqa: E402
from measure.runlog import refuse_fallback  # noqa: E402

# Disabled-current window of the deck
CURRENT_WINDOW = (39e-6, 43e-6)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("disable_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)

    try:
        # Refuse a run that started from the transient fallback
        refuse_fallback(folder)

        wave = read_wrdata(str(Path(folder) / "disable.txt"))
        time, osc, clkout = wave.time, wave["osc"], wave["clkout"]

        # Three EN falls, each followed by ENABLE falling
        falls = crossings(time, wave["en"], 0.5 * vdd, "falling")
        stops = crossings(time, wave["xdut.xcore.enable"], 0.5 * vdd, "falling")
        if len(falls) != 3 or len(stops) != 3:
            raise ValueError(f"expected three EN falls and three ENABLE falls, found {len(falls)} and {len(stops)}")
        for number, (fall, stop) in enumerate(zip(falls, stops), start=1):
            print(f"disable_post: EN fall {number} at {fall * 1e6:.4f} us, ENABLE falls at {stop * 1e6:.4f} us",
                  file=sys.stderr)

        # Runts on OSC and CLKOUT over the whole run
        settled_high = statistics.median(high_times(time, osc, vdd))
        bad = runts(time, osc, vdd, settled_high, 0.5e-6) + runts(time, clkout, vdd, settled_high, 0.5e-6)
        for event in bad:
            print(f"disable_post: {event.reason} at {event.time * 1e6:.4f} us", file=sys.stderr)

        # Supply current while disabled, less the current sunk at IBIAS
        start, stop = CURRENT_WINDOW
        supply = -average(time, wave["i(vdd)"], start, stop)
        bias = average(time, wave["i(vsense)"], start, stop)
    except ValueError as error:
        sys.exit(f"disable_post: {error}")

    print(f"idd_na = {(supply - bias) * 1e9:.5f}")
    print(f"ibias_na = {bias * 1e9:.5f}")
    print(f"runts = {len(bad)}")
    print(f"stop_delay_max_ns = {max(stop - fall for fall, stop in zip(falls, stops)) * 1e9:.3f}")


if __name__ == "__main__":
    main()
