#!/usr/bin/env python3
"""Whole-macro bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.loop import pulses_per_ramp, release_times  # noqa: E402
from measure.waveform import average, average_over_periods, first_rise_after, mean_period, read_wrdata  # noqa: E402
from measure.runlog import refuse_fallback  # noqa: E402

# Whole periods after CLK_READY that the figures need, at the slowest corner
PERIODS_AFTER_READY = 3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("top_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)

    try:
        # Refuse a run that started from the transient fallback
        refuse_fallback(folder)

        wave = read_wrdata(str(Path(folder) / "top.txt"))
        time = wave.time
        osc = wave["osc"]
        stop = time[-1]

        # Locate the ready edge
        print("top_post: reading the ready edge", file=sys.stderr)
        ready = first_rise_after(time, wave["clk_ready"], 0.5 * vdd, 0.0)
        if ready is None:
            raise ValueError(f"CLK_READY does not rise within {stop * 1e6:.1f} us")

        # Frequency, current and bias pin after ready
        period = mean_period(time, osc, vdd, ready, stop)
        if ready + PERIODS_AFTER_READY * period > stop:
            raise ValueError(f"fewer than {PERIODS_AFTER_READY} periods between CLK_READY at {ready * 1e6:.2f} us "
                             f"and the end at {stop * 1e6:.2f} us")
        current = -average_over_periods(time, wave["i(vdd)"], osc, vdd, ready, stop)
        pin = average(time, wave["ibias"], ready, stop)
        lowest_pin = min(value for when, value in zip(time, wave["ibias"]) if when >= ready)
        sunk = average(time, wave["i(vsense)"], ready, stop)

        # Loop checks over the whole run
        counts = pulses_per_ramp(time, wave["xdut.xcore.ramp"], osc, vdd, 0.1)
        releases = release_times(time, wave["xdut.xcore.discharge"], wave["xdut.xcore.cmp"], vdd)
    except ValueError as error:
        sys.exit(f"top_post: {error}")

    print(f"f_mhz = {1e-6 / period:.6f}")
    print(f"idd_ua = {current * 1e6:.6f}")
    print(f"ready_us = {ready * 1e6:.4f}")
    print(f"ibias_pin_v = {pin:.5f}")
    print(f"ibias_pin_min_v = {lowest_pin:.5f}")
    print(f"ibias_sunk_na = {sunk * 1e9:.4f}")
    print(f"pulses_per_ramp = {max(counts)}")
    print(f"fewest_pulses_per_ramp = {min(counts)}")
    print(f"cmp_release_ns = {max(releases) * 1e9:.3f}")


if __name__ == "__main__":
    main()
