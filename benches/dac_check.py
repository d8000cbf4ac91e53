#!/usr/bin/env python3
"""Quick DAC check at tt"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.macro import KIT_CELLS, MODELS, write_spiceinit  # noqa: E402
from measure.dac import DacDataError, figures, read_codes  # noqa: E402


def deck():
    """The dac sign-off deck at tt with one fixed mismatch sample, with the models and cells that sign-off adds."""
    title, _, body = (ROOT / "benches/dac.sp").read_text().partition("\n")
    head = [f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch", f".lib {MODELS}/cornerRES.lib res_typ",
            f".lib {MODELS}/cornerCAP.lib cap_typ", ".option seed=1 method=gear", ".temp 27",
            f".include {KIT_CELLS}",
            f".include {ROOT}/circuits/trim_array.sp"]
    return "\n".join([title, *head, body.replace("$ROOT", str(ROOT))])


def main():
    with tempfile.TemporaryDirectory(prefix="dac_check_") as folder:
        print("dac_check: sweeping the 64 codes at tt, schematic array, one fixed mismatch sample", flush=True)
        write_spiceinit(folder)
        (Path(folder) / "dac.sp").write_text(deck())
        done = subprocess.run(["ngspice", "-b", "dac.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        if done.returncode != 0:
            sys.exit(f"dac_check: ngspice failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        try:
            values = figures(read_codes(Path(folder) / "dac_codes.txt"))
        except DacDataError as error:
            sys.exit(f"dac_check: {error}")

    print(f"dac_check: dnl_lsb = {values['dnl_lsb']:.4f}, nonmonotonic = {values['nonmonotonic']}, "
          f"lsb_na = {values['lsb_na']:.4f}")
    if values["nonmonotonic"] or values["dnl_lsb"] > 0.5:
        sys.exit("dac_check: FAIL, the DAC is not monotonic or its DNL exceeds 0.5 LSB")
    print("dac_check: PASS")


if __name__ == "__main__":
    main()
