"""Ready logic RTL checks"""

import os
import re
import subprocess
from pathlib import Path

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
