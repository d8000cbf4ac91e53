"""Jitter measure tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.jitter import (JitterDataError, band_power, bandwidth, charge_noise, comparator_noise, period_jitter,
                            read_point, read_spectrum)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_white_current_over_one_period():
    # 1e-26 A^2/Hz one-sided over T = 1 us puts S T / 2 on the capacitor
    frequencies, columns = read_spectrum(CASES / "jitter_ramp_white.txt", ["onoise_spectrum"])
    density = [value * 1e-6 for value in columns["onoise_spectrum"]]
    charge = charge_noise(frequencies, density, 1e-6)
    print("white charge noise:", charge)
    assert charge == pytest.approx(math.sqrt(1e-26 * 1e-6 / 2), rel=0.01)


def test_charge_grows_with_root_of_period():
    frequencies, columns = read_spectrum(CASES / "jitter_ramp_white.txt", ["onoise_spectrum"])
    density = [value * 1e-6 for value in columns["onoise_spectrum"]]
    ratio = charge_noise(frequencies, density, 2e-6) / charge_noise(frequencies, density, 1e-6)
    assert ratio == pytest.approx(math.sqrt(2), rel=0.01)


def test_single_pole_comparator():
    # Output 8 uV/rtHz through a 1 MHz pole and a gain of 8: 1 uV/rtHz over pi/2 MHz at the input
    frequencies, columns = read_spectrum(CASES / "jitter_comparator_pole.txt", ["onoise_spectrum", "gain"])
    volts = comparator_noise(frequencies, columns["onoise_spectrum"], columns["gain"])
    print("input noise:", volts)
    assert volts == pytest.approx(1e-6 * math.sqrt(math.pi / 2 * 1e6), rel=0.01)
    assert bandwidth(frequencies, columns["gain"]) == pytest.approx(1e6, rel=0.02)


def test_band_power_of_power_law():
    assert band_power([1.0, 10.0], [1.0, 1.0]) == pytest.approx(9.0)
    assert band_power([1.0, 10.0], [1.0, math.sqrt(0.1)]) == pytest.approx(math.log(10))


def test_parts_and_their_sum():
    # 120 nA into 0.3 pF: 0.4 V/us, and 0.36 V takes 0.9 us
    result = period_jitter(1e-3, 1.2e-16, 120e-9, 0.3e-12, 0.36, 27.0)
    assert result["period"] == pytest.approx(0.9e-6)
    assert result["comparator"] == pytest.approx(2.5e-9)
    assert result["ramp"] == pytest.approx(1e-9)
    reset = math.sqrt(1.380649e-23 * 300.15 / 0.3e-12) / 0.4e6
    assert result["total"] == pytest.approx(math.sqrt(2.5e-9 ** 2 + 1e-9 ** 2 + reset ** 2))


def test_reversed_current_fails():
    with pytest.raises(JitterDataError, match="ramp current .* not positive"):
        period_jitter(1e-3, 1e-16, -120e-9, 0.3e-12, 0.36, 27.0)


@pytest.mark.parametrize("name, message", [
    ("jitter_missing.txt", "no such file"),
    ("jitter_comparator_garbled.txt", "unreadable number"),
    ("jitter_comparator_header.txt", "expected columns frequency onoise_spectrum gain"),
])
def test_bad_spectrum_fails_clearly(name, message):
    with pytest.raises(JitterDataError, match=message):
        read_spectrum(CASES / name, ["onoise_spectrum", "gain"])


def test_short_point_fails_clearly():
    with pytest.raises(JitterDataError, match="lacks noise_level"):
        read_point(CASES / "jitter_point_short.txt", ["ramp_capacitance", "noise_level"])


def run_post(folder, log="Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"):
    (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "benches/jitter_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    shutil.copy(CASES / "jitter_point_good.txt", tmp_path / "jitter_point.txt")
    shutil.copy(CASES / "jitter_comparator_pole.txt", tmp_path / "jitter_comparator.txt")
    shutil.copy(CASES / "jitter_ramp_white.txt", tmp_path / "jitter_ramp.txt")
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    # Input noise 1.2533 mV over a 0.4 V/us slope, period 0.9 us
    assert float(figures["comparator_ns"]) == pytest.approx(1e-6 * math.sqrt(math.pi / 2 * 1e6) / 0.4e6 * 1e9, rel=0.01)
    assert float(figures["ramp_time_us"]) == pytest.approx(0.9, rel=1e-4)
    assert 0 < float(figures["rms_pct"]) < 1


def test_post_script_refuses_tripped_point(tmp_path):
    text = (CASES / "jitter_point_good.txt").read_text().replace("cmp_level 2e-05", "cmp_level 1.1")
    (tmp_path / "jitter_point.txt").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "tripped" in done.stderr


def test_post_script_refuses_the_transient_fallback(tmp_path):
    shutil.copy(CASES / "jitter_point_good.txt", tmp_path / "jitter_point.txt")
    shutil.copy(CASES / "jitter_comparator_pole.txt", tmp_path / "jitter_comparator.txt")
    shutil.copy(CASES / "jitter_ramp_white.txt", tmp_path / "jitter_ramp.txt")
    done = run_post(tmp_path, log="Warning: source stepping failed\nNote: Transient op started\n")
    assert done.returncode != 0
    assert "transient fallback" in done.stderr


def test_post_script_fails_without_spectra(tmp_path):
    shutil.copy(CASES / "jitter_point_good.txt", tmp_path / "jitter_point.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
