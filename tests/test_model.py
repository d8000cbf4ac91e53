"""Real-number model tests in Icarus"""

import subprocess
from pathlib import Path

import pytest

from measure.model import SUPPLIES, TEMPERATURES, ModelDataError, model_frequencies, parameter_text

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/klatick_model.sv", ROOT / "model/klatick_model_sweep.sv"]
SCALARS = {"i_base": 95e-9, "i_lsb": 1e-9, "c_ramp": 0.34e-12, "t_wake": 2e-6, "t_reset": 20e-9, "t_high": 25e-9}
SCALES = {0: 1.03, 63: 0.98}


def trip(temp, vdd):
    return 0.34 + 0.001 * temp + 0.1 * (vdd - 1.2)


def delay(temp, vdd):
    return 30e-9 - 0.1e-9 * temp + 10e-9 * (vdd - 1.2)


def scale(code):
    if code <= 32:
        return SCALES[0] + (1.0 - SCALES[0]) * code / 32
    return 1.0 + (SCALES[63] - 1.0) * (code - 32) / 31


def formula(code, temp, vdd):
    return 1.0 / (SCALARS["c_ramp"] * trip(temp, vdd) * scale(code) / (SCALARS["i_base"] + code * SCALARS["i_lsb"])
                  + delay(temp, vdd))


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "klatick_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def write(folder, text):
    path = folder / "parameters.txt"
    path.write_text(text)
    return path


def sweep(program, parameters, temp, vdd, codes):
    mask = sum(1 << code for code in codes)
    return subprocess.run(["vvp", "-n", str(program), f"+params={parameters}", f"+temp={temp:g}", f"+vdd={vdd:g}",
                           f"+codes={mask:x}"], capture_output=True, text=True)


def grid_text():
    tables = {(temp, vdd): (trip(temp, vdd), delay(temp, vdd)) for temp in TEMPERATURES for vdd in SUPPLIES}
    return parameter_text(SCALARS, tables, SCALES, "test parameters")


def test_model_follows_the_period_equation(program, tmp_path):
    print("codes 0, 16, 32, 48 and 63 at 70 C and 1.32 V, then between grid points at 13.5 C and 1.14 V")
    parameters = write(tmp_path, grid_text())
    for temp, vdd in ((70.0, 1.32), (13.5, 1.14)):
        result = sweep(program, parameters, temp, vdd, [0, 16, 32, 48, 63])
        assert result.returncode == 0, result.stdout + result.stderr
        found = model_frequencies(result.stdout, [0, 16, 32, 48, 63])
        for code in (0, 16, 32, 48, 63):
            assert found[code] == pytest.approx(formula(code, temp, vdd), rel=1e-5)


def test_model_holds_the_edge_values_outside_the_grid(program, tmp_path):
    print("85 C and 1.4 V read as 70 C and 1.32 V")
    parameters = write(tmp_path, grid_text())
    result = sweep(program, parameters, 85.0, 1.4, [32])
    assert model_frequencies(result.stdout, [32])[32] == pytest.approx(formula(32, 70.0, 1.32), rel=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("i_lsb", "i_lbs"), "unknown parameter"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("t_high")), "scalar"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("t_d 27 1.2 ")),
     "must each be given once"),
    (lambda text: text.replace("v_trip 70 1.32", "v_trip 71 1.32"), "off the grid"),
    (lambda text: text.replace("c_ramp 3.4", "c_ramp x3.4"), "has no value"),
    (lambda text: text.replace("v_trip_code 63", "v_trip_code 0"), "given twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("v_trip_code 0")),
     "lacks v_trip_code"),
])
def test_model_stops_on_a_bad_parameter_file(program, tmp_path, change, message):
    print(f"a parameter file that the model must refuse: {message}")
    parameters = write(tmp_path, change(grid_text()))
    result = sweep(program, parameters, 27.0, 1.2, [32])
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr
    with pytest.raises(ModelDataError):
        model_frequencies(result.stdout, [32])


def test_model_stops_without_a_parameter_file(program, tmp_path):
    print("a parameter file that does not exist")
    result = sweep(program, tmp_path / "missing.txt", 27.0, 1.2, [32])
    assert "cannot open" in result.stdout + result.stderr
