#!/usr/bin/env python3
"""Ready logic through the stock OpenROAD flow"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow import FlowReportError, flow_figures  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
DESIGN = "ihp-sg13g2/klatick_logic/base"

# The flow's KLayout DRC needs the GDS, so this target runs every step through finish
TARGET = "drc"


def arguments():
    # Run inside sign-off's own folder when sign-off starts the script
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    default_work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=default_work,
                        help="run folder, emptied first (default build/flow, or flow in SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES for the flow (default 2)")
    return parser.parse_args()


def run_flow(work, cores):
    """Run the flow in the work folder, show each stage as it starts, and return the exit code."""
    flow_home = os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME
    if not (Path(flow_home) / "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the stock flow's Makefile", file=sys.stderr)
        return 2

    # Refuse a run folder in the sources or in the flow, since it is emptied first
    inside_sources = work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build")
    if inside_sources or ROOT.is_relative_to(work) or work.is_relative_to(Path(flow_home).resolve()):
        print(f"flow: {work} is not a run folder outside the sources and the flow", file=sys.stderr)
        return 2

    # Empty the run folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc can hang with a long TMPDIR, so give it a short one. Drop an outer
    # make's flags, which would otherwise reach the flow's own make.
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL"):
        environment.pop(name, None)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"NUM_CORES={cores}", TARGET]
    print(f"flow: {' '.join(command)} in {work}", flush=True)

    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                                   errors="replace")
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        status = process.wait()

    if status != 0:
        print(f"flow: the flow failed with exit {status}, last lines of {log_path}:", file=sys.stderr)
        for line in log_path.read_text(errors="replace").splitlines()[-20:]:
            print(f"  {line}", file=sys.stderr)
    return status


def show(figures):
    """Print the breakdown ahead of the figures."""
    for corner, (setup, hold) in figures["corners"].items():
        print(f"flow: corner {corner}, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    counts = ", ".join(f"{name} {count}" for name, count in figures["counts"].items())
    print(f"flow: violations by source: {counts}")
    for name, count in sorted(figures["klayout_rules"].items()):
        print(f"flow: KLayout rule {name}, {count} violations")
    if figures["chip_level_rules"]:
        names = " ".join(sorted(figures["chip_level_rules"]))
        print(f"flow: chip-level density rules left to the chip's fill, not counted: {names}")


def main():
    args = arguments()
    work = args.work.resolve()
    status = run_flow(work, args.cores)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes", flush=True)
    if status != 0:
        return 1

    try:
        figures = flow_figures(work / "reports" / DESIGN, work / "logs" / DESIGN)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    show(figures)

    # Violations count routing DRC, antenna nets, the KLayout deck's block rules, and the
    # slew, capacitance, fanout and pulse-width violations at both corners. Setup and hold
    # have rows of their own.
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
