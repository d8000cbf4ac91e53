"""Trim DAC measure tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.dac import DacDataError, dnl, falling_steps, figures, read_codes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REFERENCE = 0.876974


def solved(name, folder, gates=None, resolved=()):
    """Write a case's currents as a bench listing, with GATE and the solve of each point."""
    gates = gates or {}
    lines = [f"reference {REFERENCE}"]
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if len(words) < 3 or words[0] not in ("up", "down"):
            lines.append(line)
            continue
        key = (words[0], int(words[1]))
        solve = "fresh" if key == ("up", 0) else "resolved" if key in resolved else "chained"
        gate = REFERENCE + gates.get(key, 0.0)
        lines.append(" ".join(words[:3] + [f"{gate:.6f}"] + words[3:] + [solve]))
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_worst_step_in_up_pass(tmp_path):
    # Code 32 steps by 1.5 nA and code 1 by 1.25 nA, on a 63.5 nA span
    values = figures(read_codes(solved("dac_worst_up.txt", tmp_path)))
    print("worst in up pass:", values)
    assert values["dnl_lsb"] == pytest.approx(1.5 / (63.5 / 63) - 1, abs=1e-6)
    assert values["nonmonotonic"] == 0
    assert values["lsb_na"] == pytest.approx(1.25, abs=1e-6)
    assert values["fresh_solves"] == 0


def test_worst_step_in_down_pass(tmp_path):
    # Code 16 sits 1.6 nA low in the down pass only, one falling step
    values = figures(read_codes(solved("dac_worst_down.txt", tmp_path)))
    print("worst in down pass:", values)
    assert values["dnl_lsb"] == pytest.approx(1.6, abs=1e-6)
    assert values["nonmonotonic"] == 1
    assert values["lsb_na"] == pytest.approx(1.0, abs=1e-6)


def test_down_pass_is_ordered_by_code(tmp_path):
    listing = read_codes(solved("dac_worst_down.txt", tmp_path))
    assert listing.passes["down"][0] == pytest.approx(95e-9)
    assert listing.passes["down"][63] == pytest.approx(158e-9)
    steps = dnl(listing.passes["down"])
    assert steps[15] == pytest.approx(-1.6, abs=1e-6)
    assert steps[16] == pytest.approx(1.6, abs=1e-6)


def test_falling_steps_counts_each_fall():
    assert falling_steps([1.0, 2.0, 1.5, 3.0, 2.0, 4.0]) == 2
    assert falling_steps([1.0, 2.0, 3.0]) == 0


def test_fresh_solves_are_counted(tmp_path):
    resolved = {("up", 5), ("down", 5), ("down", 40)}
    values = figures(read_codes(solved("dac_worst_up.txt", tmp_path, resolved=resolved)))
    print("three points solved again:", values)
    assert values["fresh_solves"] == 3


@pytest.mark.parametrize("offset", [0.9e-3, -0.9e-3])
def test_gate_within_a_millivolt_passes(tmp_path, offset):
    listing = read_codes(solved("dac_worst_up.txt", tmp_path, gates={("down", 17): offset}))
    assert figures(listing)["nonmonotonic"] == 0


@pytest.mark.parametrize("key, offset", [
    (("down", 17), 1.5e-3),
    (("up", 40), -1.5e-3),
    (("up", 63), 0.2),
])
def test_stray_gate_voids_the_run(tmp_path, key, offset):
    listing = read_codes(solved("dac_worst_up.txt", tmp_path, gates={key: offset}))
    with pytest.raises(DacDataError, match=f"no true operating point at code {key[1]} of the {key[0]} pass"):
        figures(listing)


def test_fresh_point_after_the_first_fails(tmp_path):
    path = solved("dac_worst_up.txt", tmp_path)
    path.write_text(path.read_text().replace("chained", "fresh", 1))
    with pytest.raises(DacDataError, match="only up 0 starts the sweep"):
        read_codes(path)


def test_listing_without_reference_fails(tmp_path):
    path = solved("dac_worst_up.txt", tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(DacDataError, match="no 'reference GATE' line"):
        read_codes(path)


@pytest.mark.parametrize("line", [2, 40])
def test_fault_reported_by_the_deck_fails(tmp_path, line):
    path = solved("dac_worst_up.txt", tmp_path)
    lines = path.read_text().splitlines()
    lines.insert(line, "error xsw.stack3a reads 0 V at code 0, so its shunt is not on a switch stack node")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DacDataError, match=f":{line + 1}: the DAC bench found a fault: xsw.stack3a reads 0 V"):
        read_codes(path)


def test_post_script_fails_on_deck_fault(tmp_path):
    path = solved("dac_worst_down.txt", tmp_path)
    path.write_text(path.read_text() + "error xsw.stack0b reads 0 V at code 0\n")
    path.rename(tmp_path / "dac_codes.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "found a fault: xsw.stack0b reads 0 V" in done.stderr


def test_listing_without_gates_fails():
    with pytest.raises(DacDataError, match=re.escape("expected 'up|down CODE CURRENT GATE")):
        read_codes(CASES / "dac_worst_up.txt")


@pytest.mark.parametrize("name, message", [
    ("dac_truncated.txt", "down pass lacks codes 0, 1"),
    ("dac_garbled.txt", re.escape("expected 'up|down CODE CURRENT GATE")),
])
def test_bad_listing_fails_clearly(tmp_path, name, message):
    with pytest.raises(DacDataError, match=message):
        read_codes(solved(name, tmp_path))


def test_missing_listing_fails():
    with pytest.raises(DacDataError, match="no such file"):
        read_codes(CASES / "dac_missing.txt")


def test_reversed_current_sign_fails(tmp_path):
    listing = read_codes(solved("dac_negative.txt", tmp_path))
    with pytest.raises(DacDataError, match="not above zero-scale"):
        figures(listing)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/dac_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    solved("dac_worst_down.txt", tmp_path, resolved={("up", 9), ("down", 9)}).rename(tmp_path / "dac_codes.txt")
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "dnl_lsb = 1.60000" in done.stdout
    assert "nonmonotonic = 1" in done.stdout
    assert "lsb_na = 1.00000" in done.stdout
    assert "fresh_solves = 2" in done.stdout


def test_post_script_fails_on_stray_gate(tmp_path):
    solved("dac_worst_down.txt", tmp_path, gates={("up", 30): 0.15}).rename(tmp_path / "dac_codes.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no true operating point at code 30 of the up pass" in done.stderr


def test_post_script_fails_without_listing(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
