#!/usr/bin/env python3
"""Trim bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.trim import (  # noqa: E402
    AGREEMENT_PCT, FIT_CODES, GROUP_UNITS, best_bracketed, derived_steps, fit_period, group_currents, measured_window,
    period_codes, settled_frequencies, step_agreement, step_max)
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
        missing = [code for code in FIT_CODES if code not in frequencies]
        if missing:
            raise ValueError(f"codes {missing} did not run for two periods")

        # Read each group's current over code 63's measured period, every group on
        print("trim_post: reading the group currents at code 63", file=sys.stderr)
        window = measured_window(periods, 63)
        name = {group: "b" if group == "base" else str(group) for group in GROUP_UNITS}
        groups = group_currents(wave.time, {group: wave[f"is{name[group]}"] for group in GROUP_UNITS},
                                {group: wave[f"ir{name[group]}"] for group in GROUP_UNITS}, window)
        for group, current in groups.items():
            print(f"trim_post: group {group} carries {current * 1e9:.4f} nA", file=sys.stderr)

        # Derive every step from the period fitted on the five codes; they count if 0-1 and 31-32 agree
        a, t_d = fit_period({code: frequencies[code] for code in FIT_CODES}, groups)
        derived = derived_steps(groups, a, t_d)
        agreement = step_agreement(frequencies, derived)
        counted = agreement <= AGREEMENT_PCT
        print(f"trim_post: fit a = {a:.6g} C, t_d = {t_d * 1e9:.3f} ns; derived 0-1 and 31-32 steps differ "
              f"from the simulated ones by up to {agreement:.4f}%, so the derived steps "
              f"{'count' if counted else 'do not count'}", file=sys.stderr)
        step, pair = step_max(frequencies, derived if counted else None)
        print(f"trim_post: largest step {step:.4f}% at {pair[0]}-{pair[1]}", file=sys.stderr)

        # Find the best code and the disturbed first periods
        code, error = best_bracketed(frequencies)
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
    print(f"step_max_low_code = {pair[0]}")
    print(f"step_agreement_pct = {agreement:.5f}")
    print(f"derived_steps_counted = {int(counted)}")
    print(f"codes_measured = {len(frequencies)}")
    print(f"first_period_change_max_pct = {max(disturbed, key=abs, default=0.0):.3f}")


if __name__ == "__main__":
    main()
