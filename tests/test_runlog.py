"""Run log check tests"""

import pytest

from measure.runlog import RunLogError, refuse_fallback

SOLVED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FALLEN = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
          "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")


def test_a_solved_operating_point_passes(tmp_path):
    (tmp_path / "run.log").write_text(SOLVED)
    refuse_fallback(tmp_path)


def test_the_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text(FALLEN)
    with pytest.raises(RunLogError, match="transient fallback"):
        refuse_fallback(tmp_path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(RunLogError, match="no run log"):
        refuse_fallback(tmp_path)
