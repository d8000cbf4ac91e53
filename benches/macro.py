"""Whole-macro decks for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.runlog import FALLBACK

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = KIT / "libs.tech/ngspice/models"
# A failed run of ngspice says one of these
FAILURES = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal|unknown subckt|Unable to open|"
                      + re.escape(FALLBACK), re.M)


class RunError(Exception):
    pass


def write_spiceinit(folder):
    """A start-up file for runs outside sign-off: the kit's OSDI models, one thread."""
    osdi = KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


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


def run(folder, name, text, progress=None):
    """Run one deck in the folder and return its log; a failed run raises RunError.

    Lines of ngspice's output that begin with the progress prefix are shown as they come.
    """
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"{name}: running ngspice", file=sys.stderr)
    lines = []
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if progress and line.startswith(progress):
                print(line.rstrip(), file=sys.stderr, flush=True)
    log = "".join(lines)
    (Path(folder) / f"{name}.log").write_text(log)

    # Describe a failure in words of its own, since sign-off reads this output for ngspice's error lines
    bad = FAILURES.search(log)
    if process.returncode != 0 or bad:
        reason = "ngspice reported a failure"
        if bad and "Timestep" in bad.group(0):
            reason = "the solver stalled"
        elif bad and bad.group(0) == FALLBACK:
            reason = "the operating point was found only by the transient fallback"
        raise RunError(f"{name}: {reason} (exit {process.returncode}); see {path.with_suffix('.log')}")
    return log
