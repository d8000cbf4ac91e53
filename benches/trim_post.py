#!/usr/bin/env python3
"""Trim bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.trim import best_bracketed, largest_step, period_codes, settled_frequencies  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from measure.runlog import refuse_fallback  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("trim_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)

    try:
        # Refuse a run that started from the transient fallback
        refuse_fallback(folder)

        wave = read_wrdata(str(Path(folder) / "trim.txt"))
        bits = [wave[f"trim{bit}"] for bit in range(6)]

        # Codes of the periods and the settled frequency of each
        print("trim_post: reading the codes of the periods", file=sys.stderr)
        periods = period_codes(wave.time, wave["osc"], bits, vdd)
        frequencies = settled_frequencies(periods)
        for code in sorted(frequencies):
            print(f"trim_post: code {code} at {frequencies[code] * 1e-6:.6f} MHz", file=sys.stderr)
        missing = [code for code in (0, 32, 63) if code not in frequencies]
        if missing:
            raise ValueError(f"codes {missing} did not run for two periods")

        # Best code, bounding steps and the disturbed first periods
        code, error = best_bracketed(frequencies)
        step = largest_step(frequencies)
        disturbed = [100.0 * (1.0 / frequencies[now] / period - 1.0)
                     for (before, _, _), (now, _, period) in zip(periods[1:], periods[2:])
                     if now != before and now in frequencies]
    except (KeyError, ValueError) as error:
        sys.exit(f"trim_post: {error}")

    print(f"f_code0_mhz = {frequencies[0] * 1e-6:.6f}")
    print(f"f_code32_mhz = {frequencies[32] * 1e-6:.6f}")
    print(f"f_code63_mhz = {frequencies[63] * 1e-6:.6f}")
    print(f"error_pct = {error:.5f}")
    print(f"code = {code}")
    print(f"step_max_pct = {step:.5f}")
    print(f"codes_measured = {len(frequencies)}")
    print(f"first_period_change_max_pct = {max(disturbed, key=abs, default=0.0):.3f}")


if __name__ == "__main__":
    main()
