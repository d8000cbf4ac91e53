"""Trim DAC measure tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.dac import DacDataError, dnl, falling_steps, figures, read_codes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_worst_step_in_up_pass():
    # Code 32 steps by 1.5 nA and code 1 by 1.25 nA, on a 63.5 nA span
    values = figures(read_codes(CASES / "dac_worst_up.txt"))
    print("worst in up pass:", values)
    assert values["dnl_lsb"] == pytest.approx(1.5 / (63.5 / 63) - 1, abs=1e-6)
    assert values["nonmonotonic"] == 0
    assert values["lsb_na"] == pytest.approx(1.25, abs=1e-6)


def test_worst_step_in_down_pass():
    # Code 16 sits 1.6 nA low in the down pass only, one falling step
    values = figures(read_codes(CASES / "dac_worst_down.txt"))
    print("worst in down pass:", values)
    assert values["dnl_lsb"] == pytest.approx(1.6, abs=1e-6)
    assert values["nonmonotonic"] == 1
    assert values["lsb_na"] == pytest.approx(1.0, abs=1e-6)


def test_down_pass_is_ordered_by_code():
    passes = read_codes(CASES / "dac_worst_down.txt")
    assert passes["down"][0] == pytest.approx(95e-9)
    assert passes["down"][63] == pytest.approx(158e-9)
    steps = dnl(passes["down"])
    assert steps[15] == pytest.approx(-1.6, abs=1e-6)
    assert steps[16] == pytest.approx(1.6, abs=1e-6)


def test_falling_steps_counts_each_fall():
    assert falling_steps([1.0, 2.0, 1.5, 3.0, 2.0, 4.0]) == 2
    assert falling_steps([1.0, 2.0, 3.0]) == 0


@pytest.mark.parametrize("name, message", [
    ("dac_missing.txt", "no such file"),
    ("dac_truncated.txt", "down pass lacks codes 0, 1"),
    ("dac_garbled.txt", "expected 'up|down CODE CURRENT'"),
])
def test_bad_listing_fails_clearly(name, message):
    with pytest.raises(DacDataError, match=message):
        read_codes(CASES / name)


def test_reversed_current_sign_fails():
    passes = read_codes(CASES / "dac_negative.txt")
    with pytest.raises(DacDataError, match="not above zero-scale"):
        figures(passes)


def test_post_script_prints_figures(tmp_path):
    (tmp_path / "dac_codes.txt").write_text((CASES / "dac_worst_down.txt").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "benches/dac_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=True)
    print(done.stdout)
    assert "dnl_lsb = 1.60000" in done.stdout
    assert "nonmonotonic = 1" in done.stdout
    assert "lsb_na = 1.00000" in done.stdout


def test_post_script_fails_without_listing(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "benches/dac_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
