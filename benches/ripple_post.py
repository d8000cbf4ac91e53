#!/usr/bin/env python3
"""Supply ripple bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.loop import largest_shift  # noqa: E402
from measure.runlog import refuse_fallback  # noqa: E402
from measure.waveform import periods, read_wrdata  # noqa: E402

# The sine starts at 3 us; one of its periods follows
WINDOW = (3e-6, 13e-6)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("ripple_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        # Refuse a run that started from the transient fallback
        refuse_fallback(folder)

        wave = read_wrdata(str(Path(folder) / "ripple.txt"))
        whole = periods(wave.time, wave["osc"], float(vdd), *WINDOW)
        shift = largest_shift(whole)
    except ValueError as error:
        sys.exit(f"ripple_post: {error}")
    print(f"periods = {len(whole)}")
    print(f"shift_pct = {100 * shift:.5f}")


if __name__ == "__main__":
    main()
