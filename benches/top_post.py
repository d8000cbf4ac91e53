#!/usr/bin/env python3
"""Whole-macro bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.loop import pulses_per_ramp, release_times, step_settling  # noqa: E402
from measure.waveform import average_over_periods, first_rise_after, mean_period, read_wrdata  # noqa: E402

# Code steps of the deck, in seconds, and the end of the run
STEPS = [30e-6, 36e-6, 42e-6, 48e-6, 54e-6]
STEP_CODES = [31, 32, 0, 63, 32]
STOP = 60e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("top_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)

    try:
        wave = read_wrdata(str(Path(folder) / "top.txt"))
        time = wave.time
        osc = wave["osc"]

        # Locate the ready edge
        print("top_post: reading the ready edge", file=sys.stderr)
        ready = first_rise_after(time, wave["clk_ready"], 0.5 * vdd, 0.0)
        if ready is None or ready > STEPS[0] - 3e-6:
            raise ValueError(f"CLK_READY does not rise before {(STEPS[0] - 3e-6) * 1e6:.0f} us")

        # Frequency and current at code 32 after ready
        period = mean_period(time, osc, vdd, ready, STEPS[0])
        current = -average_over_periods(time, wave["i(vdd)"], osc, vdd, ready, STEPS[0])

        # Loop checks over the whole run
        counts = pulses_per_ramp(time, wave["xdut.xcore.ramp"], osc, vdd, 0.1)
        releases = release_times(time, wave["xdut.xcore.discharge"], wave["xdut.xcore.cmp"], vdd)

        # Settling after each code step
        settling = step_settling(time, osc, vdd, STEPS, STOP)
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
