#!/usr/bin/env python3
"""Drift bench: trim at one condition, then sweep temperature or supply"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import RunError, deck, environment, macro_bench, period_guess, run_with_retries, sequenced_trim  # noqa: E402
from measure.trim import TARGET_HZ, best_measured, sequenced_frequencies  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

SETTLE = 3
WAKE = 0.3e-6


def simulate(settings, name, codes, vdd, temp):
    """Run the codes, one a period after three settling periods, at one supply and temperature."""
    sequence = [codes[0]] * SETTLE + list(codes)
    process = os.environ.get("SIGNOFF_PROCESS", "ss")
    stop = WAKE + 1e-6 + 1.3 * sum(period_guess(process, code) for code in sequence)
    body = [f".temp {temp:g}"]
    body += macro_bench(vdd, [(0.0, 0), (WAKE, 1)], sequenced_trim(sequence, vdd), with_counter=False)
    body += [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1n {stop:.6g}", f"wrdata {name}.txt v(osc)", ".endc"]
    run_with_retries(settings["dir"], name, deck(settings, f"klatick drift codes {codes} at {vdd:g} V, {temp:g} C", body,
                                    with_counter=False))
    wave = read_wrdata(str(Path(settings["dir"]) / f"{name}.txt"))
    return sequenced_frequencies(wave.time, wave["osc"], vdd, sequence, skip=SETTLE)


def trim(settings, vdd, temp):
    """The code nearest 1.00 MHz at this condition, and its frequency.

    Each run holds one code from wake-up on, because a code change while running
    disturbs the following periods (see the design failures). The next code is
    estimated from the DAC's 95 nA plus 1 nA a step.
    """
    print(f"drift: trimming at {vdd:g} V, {temp:g} C", file=sys.stderr)
    found = {}
    code = 32
    for step in range(4):
        found[code] = simulate(settings, f"drift_trim{step}", [code], vdd, temp)[code]
        estimate = min(63, max(0, round((95 + code) * TARGET_HZ / found[code]) - 95))
        if estimate in found:
            break
        code = estimate
    code, _ = best_measured(found)
    return code, found[code]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["temperature", "supply"])
    sweep = parser.parse_args().sweep
    try:
        settings = environment()
        if sweep == "temperature":
            reference, conditions = (1.2, 27.0), [(1.2, 0.0), (1.2, 70.0)]
        else:
            temp = float(settings["temp"])
            reference, conditions = (1.2, temp), [(1.08, temp), (1.32, temp)]

        # Trim, then rerun the trimmed code at each other condition
        code, f_reference = trim(settings, *reference)
        frequencies = {reference: f_reference}
        for number, (vdd, temp) in enumerate(conditions, start=1):
            print(f"drift: code {code} at {vdd:g} V, {temp:g} C", file=sys.stderr)
            frequencies[(vdd, temp)] = simulate(settings, f"drift_{number}", [code], vdd, temp)[code]
    except (RunError, ValueError) as problem:
        sys.exit(f"drift: {problem}")

    for (vdd, temp), f in sorted(frequencies.items()):
        print(f"f_{str(vdd).replace('.', 'v')}_{temp:.0f}c_mhz = {f * 1e-6:.6f}")
    if sweep == "temperature":
        drift = max(abs(f / f_reference - 1.0) for f in frequencies.values())
    else:
        drift = (max(frequencies.values()) - min(frequencies.values())) / f_reference
    print(f"code = {code}")
    print(f"drift_pct = {100 * drift:.5f}")


if __name__ == "__main__":
    main()
