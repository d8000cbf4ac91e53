#!/usr/bin/env python3
"""Jitter bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.runlog import RunLogError, refuse_fallback  # noqa: E402
from measure.jitter import (JitterDataError, bandwidth, charge_noise, comparator_noise, period_jitter,  # noqa: E402
                            read_point, read_spectrum)

POINT = ["ramp_capacitance", "trip_level", "noise_level", "ramp_level", "cmp_level", "stage1_level", "ramp_current"]


def check_point(point, vdd):
    """Refuse an operating point that is not the untripped comparator just below the trip at code 32."""
    if abs(point["ramp_level"] - point["noise_level"]) > 1e-3:
        raise JitterDataError(f"RAMP sits at {point['ramp_level']:.4f} V, not at the {point['noise_level']:.4f} V set")
    if point["cmp_level"] > 0.1 * vdd or point["stage1_level"] < 0.9 * vdd:
        raise JitterDataError(f"the comparator has tripped at the noise point (CMP {point['cmp_level']:.3f} V, "
                              f"STAGE1 {point['stage1_level']:.3f} V)")
    if not 80e-9 < point["ramp_current"] < 200e-9:
        raise JitterDataError(f"ramp current {point['ramp_current'] * 1e9:.1f} nA is not that of code 32")
    if not 0.2e-12 < point["ramp_capacitance"] < 0.6e-12:
        raise JitterDataError(f"ramp capacitance {point['ramp_capacitance'] * 1e12:.3f} pF is outside 0.2 to 0.6 pF")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or not vdd or not temperature:
        sys.exit("jitter_post: SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    folder = Path(folder)

    try:
        # Refuse a run whose operating point came from the transient fallback
        refuse_fallback(folder)

        print("jitter_post: reading the operating point and spectra", file=sys.stderr)
        point = read_point(folder / "jitter_point.txt", POINT)
        check_point(point, float(vdd))
        frequencies, comparator = read_spectrum(folder / "jitter_comparator.txt", ["onoise_spectrum", "gain"])
        ramp_frequencies, ramp = read_spectrum(folder / "jitter_ramp.txt", ["onoise_spectrum"])

        # Convert the sense voltage back to current, 1 V per uA
        current_density = [value * 1e-6 for value in ramp["onoise_spectrum"]]
        volts = comparator_noise(frequencies, comparator["onoise_spectrum"], comparator["gain"])
        period = point["ramp_capacitance"] * point["trip_level"] / point["ramp_current"]
        charge = charge_noise(ramp_frequencies, current_density, period)
        result = period_jitter(volts, charge, point["ramp_current"], point["ramp_capacitance"], point["trip_level"],
                               float(temperature))
        corner_mhz = bandwidth(frequencies, comparator["gain"]) * 1e-6
    except (JitterDataError, RunLogError) as error:
        sys.exit(f"jitter_post: {error}")

    print(f"comparator_noise_uv = {volts * 1e6:.4f}")
    print(f"comparator_bandwidth_mhz = {corner_mhz:.4f}")
    print(f"comparator_gain = {comparator['gain'][0]:.4f}")
    print(f"ramp_charge_ac = {charge * 1e18:.4f}")
    print(f"ramp_capacitance_pf = {point['ramp_capacitance'] * 1e12:.5f}")
    print(f"ramp_current_na = {point['ramp_current'] * 1e9:.4f}")
    print(f"slope_mv_per_ns = {result['slope'] * 1e-6:.5f}")
    print(f"ramp_time_us = {period * 1e6:.5f}")
    for part in ("comparator", "ramp", "reset"):
        print(f"{part}_ns = {result[part] * 1e9:.5f}")
        print(f"{part}_pct = {100 * result[part] / period:.5f}")
    print(f"rms_ns = {result['total'] * 1e9:.5f}")
    print(f"rms_pct = {100 * result['total'] / period:.5f}")


if __name__ == "__main__":
    main()
