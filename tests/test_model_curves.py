"""Model curve tests"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import pytest

from measure.model import SUPPLIES, TEMPERATURES, parameter_text

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from curves import parameter_file  # noqa: E402

SCALARS = {"i_base": 95e-9, "i_lsb": 1e-9, "c_ramp": 0.34e-12, "t_wake": 2e-6, "t_reset": 20e-9, "t_high": 25e-9}


def run_folder(folder, vdd="1.08"):
    folder.mkdir(parents=True)
    tables = {(temp, supply): (0.35, 30e-9) for temp in TEMPERATURES for supply in SUPPLIES}
    path = folder / "model_parameters.txt"
    path.write_text(parameter_text(SCALARS, tables, {0: 1.0, 63: 1.0}, "test"))
    (folder / "header.spice").write_text(f"* test\n.temp 0\n.param vdd={vdd}\n")
    return path


def test_parameter_file_takes_the_supply_from_the_run(tmp_path):
    print("a run at 1.08 V, then a missing file and a run without its header")
    path = run_folder(tmp_path / "run")
    assert parameter_file(f"ss_cold={path}") == ("ss_cold", path, 1.08)
    with pytest.raises(argparse.ArgumentTypeError, match="existing"):
        parameter_file(f"ss_cold={tmp_path / 'missing.txt'}")
    (tmp_path / "run" / "header.spice").unlink()
    with pytest.raises(argparse.ArgumentTypeError, match="header"):
        parameter_file(f"ss_cold={path}")


def test_curves_label_every_row_as_model_figures(tmp_path):
    print("two corners: 64 codes at three temperatures, 13 supplies at three temperatures")
    first, second = run_folder(tmp_path / "first", "1.08"), run_folder(tmp_path / "second", "1.32")
    done = subprocess.run([sys.executable, str(ROOT / "model/curves.py"), f"ss_cold={first}", f"ff_hot={second}",
                           "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    with (tmp_path / "out/frequency_code.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2 * 3 * 64
    assert {row["figure"] for row in rows} == {"model"}
    assert {row["parameter_run"] for row in rows} == {str(first.parent), str(second.parent)}
    low = next(row for row in rows if row["corner"] == "ss_cold" and row["code"] == "0" and row["temp_c"] == "70")
    expected = 1.0 / (0.34e-12 * 0.35 / 95e-9 + 30e-9)
    assert float(low["frequency_mhz"]) == pytest.approx(expected * 1e-6, rel=1e-5)
    assert low["vdd_v"] == "1.08"
    with (tmp_path / "out/frequency_supply.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2 * 3 * 13
    assert {row["vdd_v"] for row in rows} >= {"1.08", "1.2", "1.32"}
