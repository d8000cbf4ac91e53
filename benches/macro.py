"""Whole-macro decks for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# A failed run of ngspice says one of these
FAILURES = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal|unknown subckt|Unable to open", re.M)


class RunError(Exception):
    pass


def environment():
    """The corner's settings that sign-off passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run this bench through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def top_cells(with_counter):
    """klatick_core, the bias sink and, with the counter, klatick and ready_logic, without their includes.

    The blocks themselves come from the sign-off netlist, so only the levels above are copied.
    """
    text = (ROOT / "circuits/klatick.sp").read_text()
    text += "\n" + (ROOT / "benches/bias_sink.sp").read_text()
    if with_counter:
        text += "\n" + (ROOT / "circuits/ready_logic.sp").read_text().replace("$ROOT", str(ROOT))
    lines = [line for line in text.split("\n") if not line.lower().startswith(".include")]
    return "\n".join(lines[1:])


def deck(settings, title, body, with_counter=True):
    """A whole deck: models and corner, sign-off's cells, the kit cells, the top levels and the bench."""
    text = [title,
            f".include {settings['header']}",
            f".include {settings['netlist']}",
            f".include {KIT_CELLS}",
            top_cells(with_counter),
            *body]
    return "\n".join(text) + "\n.end\n"


def run(folder, name, text):
    """Run one deck in the folder and return its log; a failed run raises RunError."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"{name}: running ngspice", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    # Describe a failure in words of its own, since sign-off reads this output for ngspice's error lines
    bad = FAILURES.search(log)
    if done.returncode != 0 or bad:
        reason = "the solver stalled" if bad and "Timestep" in bad.group(0) else "ngspice reported a failure"
        raise RunError(f"{name}: {reason} (exit {done.returncode}); see {path.with_suffix('.log')}")
    return log
