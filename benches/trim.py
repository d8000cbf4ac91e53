#!/usr/bin/env python3
"""Trim bench: one mismatch sample, one code a period"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import RunError, deck, environment, macro_bench, period_guess, run_with_retries, sequenced_trim  # noqa: E402
from measure.trim import best_measured, largest_step, sequenced_frequencies  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

# Codes that bound every step (with drains fixed on DAC_OUT), and the ends. Each code
# runs two periods and the second is measured: the units a code change turns on draw
# their channel charge from DAC_OUT, which lengthens the first period by up to 15%.
BOUNDS = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63]
SETTLE = [32, 32]
WAKE = 0.3e-6


def simulate(settings, name, codes):
    """Run the codes, two periods each after the settling ones, and return the frequency of each code's second period."""
    vdd = float(settings["vdd"])
    process = os.environ.get("SIGNOFF_PROCESS", "ss")
    codes = list(SETTLE) + [code for code in codes for _ in range(2)]
    stop = WAKE + 1e-6 + sum(period_guess(process, code) for code in codes)
    body = macro_bench(vdd, [(0.0, 0), (WAKE, 1)], sequenced_trim(codes, vdd), with_counter=False)
    body += [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1n {stop:.6g}", f"wrdata {name}.txt v(osc)", ".endc"]
    run_with_retries(settings["dir"], name, deck(settings, f"klatick trim codes {codes}", body, with_counter=False))
    wave = read_wrdata(str(Path(settings["dir"]) / f"{name}.txt"))
    return sequenced_frequencies(wave.time, wave["osc"], vdd, codes, skip=len(SETTLE), keep_last=True)


def main():
    try:
        settings = environment()

        # Measure the bounding codes and the ends in one run
        print("trim: bounding codes", file=sys.stderr)
        frequencies = simulate(settings, "trim_bounds", BOUNDS)
        code, error = best_measured(frequencies)
        step = largest_step(frequencies)
    except (RunError, ValueError) as problem:
        sys.exit(f"trim: {problem}")

    print(f"f_code0_mhz = {frequencies[0] * 1e-6:.6f}")
    print(f"f_code32_mhz = {frequencies[32] * 1e-6:.6f}")
    print(f"f_code63_mhz = {frequencies[63] * 1e-6:.6f}")
    print(f"error_pct = {error:.5f}")
    print(f"step_max_pct = {step:.5f}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
