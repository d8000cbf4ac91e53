"""Ready logic RTL checks"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.logic import read_counts

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
SOURCES = [ROOT / "rtl" / "clock_ready.sv", ROOT / "rtl" / "klatick_logic.sv"]


def run(command):
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # Icarus reports each unsupported ifnone path in the kit models; drop those lines
    noise = "sorry: ifnone with an edge-sensitive path"
    errors = "\n".join(line for line in result.stderr.splitlines() if noise not in line)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{errors}"
    return result.stdout


def test_counter_compiles_for_cosimulation():
    BUILD.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-o", BUILD / "clock_ready.vvp", SOURCES[0]])
    assert (BUILD / "clock_ready.vvp").is_file()


def test_self_check_passes_with_kit_cells():
    BUILD.mkdir(parents=True, exist_ok=True)
    models = [CELLS / "verilog" / "sg13g2_udp.v", CELLS / "verilog" / "sg13g2_stdcell.v"]
    bench = ROOT / "tests" / "klatick_logic_tb.sv"
    run(["iverilog", "-g2012", "-o", BUILD / "klatick_logic_tb.vvp", *models, *SOURCES, bench])
    output = run(["vvp", "-n", BUILD / "klatick_logic_tb.vvp"])
    print(output)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE))
    assert figures.get("failures") == "0"
    assert figures.get("reset_unknowns") == "0"


def test_yosys_reads_the_logic():
    liberty = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    script = (f"read_liberty -lib {liberty}; read_slang {SOURCES[0]} {SOURCES[1]}; "
              "hierarchy -check -top klatick_logic; proc; opt; stat")
    output = run(["yosys", "-p", script])
    assert re.search(r"^\s+2\s+sg13g2_lgcp_1$", output, re.MULTILINE)


def run_bench(folder, *arguments):
    command = [sys.executable, ROOT / "benches" / "rtl.py", *arguments]
    print("running", " ".join(str(part) for part in command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_rtl_bench_passes_around_the_model(tmp_path):
    result = run_bench(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert read_counts(result.stdout, ["failures", "reset_unknowns"]) == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("case", ["model_missing_scalar.txt", "model_garbled.txt"])
def test_rtl_bench_fails_on_a_bad_parameter_file(tmp_path, case):
    result = run_bench(tmp_path, "--params", ROOT / "tests" / "cases" / case)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "klatick_model:" in result.stderr
    assert "failures =" not in result.stdout


def test_reset_test_sees_the_rtl_unknown_without_its_replay():
    BUILD.mkdir(parents=True, exist_ok=True)
    models = [CELLS / "verilog" / "sg13g2_udp.v", CELLS / "verilog" / "sg13g2_stdcell.v"]
    bench = ROOT / "tests" / "klatick_reset_tb.sv"
    image = BUILD / "klatick_reset_no_replay_tb.vvp"
    run(["iverilog", "-g2012", "-DSYNTHESIS", "-o", image, *models, *SOURCES, bench])
    output = run(["vvp", "-n", image])
    print(output)
    counts = read_counts(output, ["failures", "reset_unknowns"])
    assert counts["reset_unknowns"] > 100
