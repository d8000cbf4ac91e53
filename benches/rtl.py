#!/usr/bin/env python3
"""Ready logic bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic import LogicOutputError, add_counts, read_counts  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [CELLS / "verilog" / "sg13g2_udp.v", CELLS / "verilog" / "sg13g2_stdcell.v"]
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
LOGIC = [ROOT / "rtl" / "clock_ready.sv", ROOT / "rtl" / "klatick_logic.sv"]
MODEL = ROOT / "model" / "klatick_model.sv"
MODEL_BENCH = ROOT / "tests" / "klatick_model_tb.sv"
RESET_BENCH = ROOT / "tests" / "klatick_reset_tb.sv"

# The model's design-centre parameters at tt, 27 C and 1.2 V, typed from the plan (95 nA base
# current, 1 nA steps, 0.315 pF ramp, V_trip 0.375 V, 50 ns loop delay, 40 ns pulse, first OSC
# edge at 1 us). They come from no run.
DESIGN_CENTRE = ROOT / "tests" / "cases" / "model_design_centre.txt"

# Icarus reports every ifnone path of the kit's cell models, which still simulate
NOISE = "sorry: ifnone with an edge-sensitive path"

SHOWN = 10


class BenchError(RuntimeError):
    """A compile, synthesis or simulation of the bench failed."""


def run(command, folder, log_name):
    """Run a tool in the work folder, keep its output in a log, and return its standard output."""
    printable = " ".join(str(part) for part in command)
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    errors = "\n".join(line for line in done.stderr.splitlines() if NOISE not in line)
    (folder / log_name).write_text(f"{printable}\n{done.stdout}\n{errors}\n")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {done.returncode}), see {folder / log_name}:\n"
                         f"{done.stdout[-3000:]}\n{errors[-3000:]}")
    return done.stdout


def synthesise(folder):
    """Map the ready logic to kit cells with the simulation-only code left out."""
    netlist = folder / "klatick_logic_netlist.v"
    sources = " ".join(str(path) for path in LOGIC)
    script = "; ".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang -D SYNTHESIS {sources}",
        "hierarchy -check -top klatick_logic",
        "synth -top klatick_logic -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean",
        "select -assert-none t:$*",
        "stat",
        f"write_verilog -noattr {netlist}",
    ])
    run(["yosys", "-p", script], folder, "yosys.log")
    return netlist


def simulate(folder, name, sources, plusargs=()):
    """Compile a testbench with the kit's cell models, run it and return its output."""
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *CELL_MODELS, *sources], folder, f"{name}.compile.log")
    output = run(["vvp", "-n", image, *plusargs], folder, f"{name}.log")
    findings = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in findings[:SHOWN]:
        print(f"rtl: {name}: {line}")
    if len(findings) > SHOWN:
        print(f"rtl: {name}: {len(findings) - SHOWN} more in {folder / (name + '.log')}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=DESIGN_CENTRE, help="the model's parameter file")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = arguments.params.resolve()

    try:
        # Run the model with the real counter and clock gates
        print(f"rtl: model bench with {params.name}, 27 C, 1.2 V", flush=True)
        output = simulate(folder, "model_bench", [*LOGIC, MODEL, MODEL_BENCH],
                          [f"+params={params}", "+temp=27", "+vdd=1.2"])
        model = read_counts(output, ["failures"], "model bench")
        print(f"rtl: model bench: {model['failures']} failures", flush=True)

        # Reset the RTL from time zero, with its simulation-only replay
        print("rtl: reset test on the RTL", flush=True)
        output = simulate(folder, "reset_rtl", [*LOGIC, RESET_BENCH])
        reset_rtl = read_counts(output, ["failures", "reset_unknowns"], "reset test on the RTL")
        print(f"rtl: reset test on the RTL: {reset_rtl['reset_unknowns']} unknown samples, "
              f"{reset_rtl['failures']} failures", flush=True)

        # Reset the mapped netlist, which has no replay
        print("rtl: synthesising the ready logic to kit cells", flush=True)
        netlist = synthesise(folder)
        print("rtl: reset test on the netlist", flush=True)
        output = simulate(folder, "reset_netlist", [netlist, RESET_BENCH])
        reset_netlist = read_counts(output, ["failures", "reset_unknowns"], "reset test on the netlist")
        print(f"rtl: reset test on the netlist: {reset_netlist['reset_unknowns']} unknown samples, "
              f"{reset_netlist['failures']} failures", flush=True)
    except (BenchError, LogicOutputError) as error:
        sys.exit(f"rtl: {error}")

    reset = add_counts([reset_rtl, reset_netlist], ["failures", "reset_unknowns"])
    print(f"failures = {model['failures'] + reset['failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")


if __name__ == "__main__":
    main()
