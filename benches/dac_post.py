#!/usr/bin/env python3
"""Trim DAC bench figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.dac import DacDataError, figures, read_codes  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dac_post: SIGNOFF_DIR is not set, so the run folder is unknown")

    try:
        values = figures(read_codes(Path(folder) / "dac_codes.txt"))
    except DacDataError as error:
        sys.exit(f"dac_post: {error}")

    print(f"dnl_lsb = {values['dnl_lsb']:.5f}")
    print(f"nonmonotonic = {values['nonmonotonic']}")
    print(f"lsb_na = {values['lsb_na']:.5f}")
    print(f"fresh_solves = {values['fresh_solves']}")


if __name__ == "__main__":
    main()
