#!/usr/bin/env python3
"""Whole-macro bench figures"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.loop import pulses_per_ramp, release_times, step_settling  # noqa: E402
from measure.waveform import average_over_periods, first_rise_after, mean_period, read_wrdata  # noqa: E402

DECK = Path(__file__).resolve().parent / "top.sp"
STEP_CODES = [31, 32, 0, 63, 32]


def deck_times(text):
    """The code step times from the deck's '.param step1=...' line and the stop time of its tran line."""
    found = re.search(r"(?m)^\.param\s+(step\d=.*)$", text)
    stop = re.search(r"(?m)^tran\s+\S+\s+(\S+)", text)
    if not found:
        raise ValueError("the deck has no '.param step1=...' line")
    if not stop:
        raise ValueError("the deck has no tran line")
    steps = dict(item.split("=") for item in found.group(1).split())
    names = [f"step{number}" for number in range(1, len(STEP_CODES) + 1)]
    if sorted(steps) != names:
        raise ValueError(f"the deck's steps are {sorted(steps)}, not {names}")
    return [seconds(steps[name]) for name in names], seconds(stop.group(1))


def seconds(text):
    """A SPICE time with a u or n suffix, in seconds."""
    scale = {"u": 1e-6, "n": 1e-9}
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise ValueError(f"'{text}' is not a time") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("top_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)

    try:
        steps, stop = deck_times(DECK.read_text())
        wave = read_wrdata(str(Path(folder) / "top.txt"))
        time = wave.time
        osc = wave["osc"]

        # Locate the ready edge
        print("top_post: reading the ready edge", file=sys.stderr)
        ready = first_rise_after(time, wave["clk_ready"], 0.5 * vdd, 0.0)
        if ready is None or ready > steps[0] - 3e-6:
            raise ValueError(f"CLK_READY does not rise before {(steps[0] - 3e-6) * 1e6:.0f} us")

        # Frequency and current at code 32 after ready
        period = mean_period(time, osc, vdd, ready, steps[0])
        current = -average_over_periods(time, wave["i(vdd)"], osc, vdd, ready, steps[0])

        # Loop checks over the whole run
        counts = pulses_per_ramp(time, wave["xdut.xcore.ramp"], osc, vdd, 0.1)
        releases = release_times(time, wave["xdut.xcore.discharge"], wave["xdut.xcore.cmp"], vdd)

        # Settling after each code step
        settling = step_settling(time, osc, vdd, steps, stop)
    except ValueError as error:
        sys.exit(f"top_post: {error}")

    print(f"f_mhz = {1e-6 / period:.6f}")
    print(f"idd_ua = {current * 1e6:.6f}")
    print(f"ready_us = {ready * 1e6:.4f}")
    print(f"pulses_per_ramp = {max(counts)}")
    print(f"fewest_pulses_per_ramp = {min(counts)}")
    print(f"cmp_release_ns = {max(releases) * 1e9:.3f}")
    for code, step in zip(STEP_CODES, settling):
        print(f"step_{step.step * 1e6:.0f}us_code{code}_pct = {100 * step.error:.4f}")
        print(f"step_{step.step * 1e6:.0f}us_code{code}_mhz = {1e-6 / step.settled_period:.6f}")
    print(f"step_settling_max_pct = {max(abs(100 * step.error) for step in settling):.4f}")


if __name__ == "__main__":
    main()
