"""Run log checks"""

from pathlib import Path

FALLBACK = "Transient op started"


class RunLogError(ValueError):
    """The run log is missing or shows a run that cannot be trusted."""


def refuse_fallback(folder, name="run.log"):
    """Raise unless the run's log exists and its operating point was solved, not taken from the transient fallback.

    The fallback ends wherever its ramp stops, so a run that starts from it can start with the
    bias line still settling.
    """
    path = Path(folder) / name
    if not path.is_file():
        raise RunLogError(f"{path}: no run log, so the operating point cannot be checked")
    if FALLBACK in path.read_text(errors="replace"):
        raise RunLogError(f"{path}: the operating point was found only by the transient fallback")
