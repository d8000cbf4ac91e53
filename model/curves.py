#!/usr/bin/env python3
"""Model frequency curves from the model bench's parameter files"""

import argparse
import csv
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model import TEMPERATURES, ModelDataError, compile_model, sweep  # noqa: E402

SUPPLY_STEPS = [round(1.08 + 0.02 * step, 2) for step in range(13)]
ALL_CODES = list(range(64))


def parameter_file(text):
    """CORNER=FILE, with the corner's supply taken from the run's own header."""
    corner, _, path = text.partition("=")
    path = Path(path)
    if not corner or not path.is_file():
        raise argparse.ArgumentTypeError(f"{text}: give CORNER=FILE with an existing parameter file")
    header = path.parent / "header.spice"
    if not header.is_file():
        raise argparse.ArgumentTypeError(f"{path}: no header.spice beside it, so its corner's supply is unknown")
    supplies = [line.split("=", 1)[1] for line in header.read_text().splitlines() if line.startswith(".param vdd=")]
    if len(supplies) != 1:
        raise argparse.ArgumentTypeError(f"{header}: no single .param vdd line")
    return corner, path, float(supplies[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=parameter_file, help="CORNER=FILE, one for each corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build/model")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as work:
        program = compile_model(Path(work) / "klatick_model.vvp")

        # Frequency against code at each temperature, at the corner's own supply
        path = args.out / "frequency_code.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["figure", "parameter_run", "corner", "temp_c", "vdd_v", "code", "frequency_mhz"])
            for corner, parameters, vdd in args.runs:
                for temp in TEMPERATURES:
                    print(f"curves: {corner} against code at {temp:g} C and {vdd:g} V", flush=True)
                    found = sweep(program, parameters, temp, vdd, ALL_CODES)
                    for code in ALL_CODES:
                        writer.writerow(["model", parameters.parent, corner, f"{temp:g}", f"{vdd:g}", code,
                                         f"{found[code] * 1e-6:.6f}"])
        print(f"curves: wrote {path}")

        # Frequency against supply at code 32, at each temperature
        path = args.out / "frequency_supply.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["figure", "parameter_run", "corner", "temp_c", "vdd_v", "code", "frequency_mhz"])
            for corner, parameters, _ in args.runs:
                for temp in TEMPERATURES:
                    print(f"curves: {corner} against supply at {temp:g} C", flush=True)
                    for vdd in SUPPLY_STEPS:
                        found = sweep(program, parameters, temp, vdd, [32])
                        writer.writerow(["model", parameters.parent, corner, f"{temp:g}", f"{vdd:g}", 32,
                                         f"{found[32] * 1e-6:.6f}"])
        print(f"curves: wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except ModelDataError as problem:
        sys.exit(f"curves: {problem}")
