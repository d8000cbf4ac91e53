#!/usr/bin/env python3
"""Wake-up bench figures"""

import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import (clkout_glitches, edges_before, first_period_error, first_rise_after,  # noqa: E402
                              high_times, read_wrdata, runts)
from measure.runlog import refuse_fallback  # noqa: E402

# Wake times of the deck, and the window of settled periods after each, in seconds
WAKES = [(0.5e-6, 20e-6, 26e-6), (30e-6, 50e-6, 56e-6)]
WATCH = 25e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("wake_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)

    try:
        # Refuse a run that started from the transient fallback
        refuse_fallback(folder)

        wave = read_wrdata(str(Path(folder) / "wake.txt"))
        time, osc, clkout, ready, gate = wave.time, wave["osc"], wave["clkout"], wave["clk_ready"], wave["ibias"]
        found = []
        for number, (wake, settle_start, settle_stop) in enumerate(WAKES, start=1):
            print(f"wake_post: wake {number} at {wake * 1e6:.1f} us", file=sys.stderr)
            enable = first_rise_after(time, wave["en"], 0.5 * vdd, wake - 0.1e-6)
            if enable is None:
                raise ValueError(f"EN does not rise near {wake * 1e6:.1f} us")

            # First edge and first period
            first = first_rise_after(time, osc, 0.5 * vdd, enable)
            period = first_period_error(time, osc, vdd, enable, settle_start, settle_stop)
            if first is None or period is None:
                raise ValueError(f"wake {number}: OSC gives no whole period after EN rises")

            # Ready on the 16th edge and the first CLKOUT edge
            ready_rise = first_rise_after(time, ready, 0.5 * vdd, enable)
            clkout_rise = first_rise_after(time, clkout, 0.5 * vdd, enable)
            if ready_rise is None or clkout_rise is None:
                raise ValueError(f"wake {number}: CLK_READY or CLKOUT never rises")
            ready_edge = edges_before(time, osc, vdd, enable, ready_rise)

            # Runts and glitches while waking
            settled_high = statistics.median(high_times(time, osc, vdd, settle_start, settle_stop))
            stop = enable + WATCH
            bad = (runts(time, osc, vdd, settled_high, enable, stop)
                   + runts(time, clkout, vdd, settled_high, enable, stop))
            glitches = clkout_glitches(time, osc, clkout, vdd, enable, stop)

            # Gate line disturbance over the first 3 us
            index = next(i for i, when in enumerate(time) if when >= enable)
            rest = gate[index]
            later = [value for when, value in zip(time, gate) if enable <= when <= enable + 3e-6]
            disturbance = max(abs(value - rest) for value in later)

            found.append(dict(first=first - enable, error=abs(period.error), clkout=clkout_rise - enable,
                              runts=len(bad), glitches=len(glitches), ready_edge=ready_edge, gate=disturbance))
            for event in bad + glitches:
                print(f"wake_post: wake {number}: {event.reason} at {event.time * 1e6:.4f} us", file=sys.stderr)

        # Code of the second wake-up, which the deck trims
        index = next(i for i, when in enumerate(time) if when >= WAKES[1][1])
        code = sum(1 << bit for bit in range(6) if wave[f"trim{bit}"][index] > 0.5 * vdd)
    except (KeyError, ValueError) as error:
        sys.exit(f"wake_post: {error}")

    print(f"first_edge_us = {max(item['first'] for item in found) * 1e6:.5f}")
    print(f"runts = {sum(item['runts'] for item in found)}")
    print(f"first_period_error_pct = {max(item['error'] for item in found) * 100:.5f}")
    print(f"clkout_first_us = {max(item['clkout'] for item in found) * 1e6:.5f}")
    print(f"clkout_glitches = {sum(item['glitches'] for item in found)}")
    print(f"ready_edge_min = {min(item['ready_edge'] for item in found)}")
    print(f"ready_edge_max = {max(item['ready_edge'] for item in found)}")
    print(f"trimmed_code = {code}")
    print(f"gate_disturbance_mv = {max(item['gate'] for item in found) * 1e3:.5f}")


if __name__ == "__main__":
    main()
