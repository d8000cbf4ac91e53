"""Logic bench figure tests"""

import pytest

from measure.logic import LogicOutputError, add_counts, read_counts

NAMES = ("failures", "reset_unknowns")
PASSED = "hold RESET_B low from time zero\nreset_unknowns = 0\nfailures = 0\n"
FAILED = ("FAIL: CLK_READY rose at 16721653 after OSC edge 15\nFAIL: clkout 1\n"
          "reset_unknowns = 302\nfailures = 2\nklatick_reset_tb.sv:93: $finish called at 47040000 (1ps)\n")


def test_known_counts_are_read():
    assert read_counts(PASSED, NAMES) == {"failures": 0, "reset_unknowns": 0}
    assert read_counts(FAILED, NAMES) == {"failures": 2, "reset_unknowns": 302}


def test_a_count_inside_a_message_is_not_read():
    text = "FAIL: 3 CLKOUT pulses, failures = 7 so far\nfailures = 1\n"
    assert read_counts(text, ["failures"]) == {"failures": 1}


def test_a_missing_count_fails():
    with pytest.raises(LogicOutputError, match="no 'reset_unknowns = N'"):
        read_counts("failures = 0\n", NAMES)


def test_empty_output_fails():
    with pytest.raises(LogicOutputError, match="did not finish"):
        read_counts("", ["failures"])


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "", "3 checks"])
def test_a_garbled_count_fails(value):
    with pytest.raises(LogicOutputError, match="not a count"):
        read_counts(f"failures = {value}\n", ["failures"])


def test_a_repeated_count_fails():
    with pytest.raises(LogicOutputError, match="printed 2 times"):
        read_counts("failures = 0\nfailures = 0\n", ["failures"])


def test_counts_add_over_runs_in_either_order():
    rtl = {"failures": 0, "reset_unknowns": 0}
    netlist = {"failures": 2, "reset_unknowns": 302}
    assert add_counts([rtl, netlist], NAMES) == {"failures": 2, "reset_unknowns": 302}
    assert add_counts([netlist, rtl], NAMES) == {"failures": 2, "reset_unknowns": 302}
    assert add_counts([netlist, netlist], NAMES) == {"failures": 4, "reset_unknowns": 604}


def test_a_run_without_a_count_fails():
    with pytest.raises(LogicOutputError, match="no 'reset_unknowns'"):
        add_counts([{"failures": 0, "reset_unknowns": 0}, {"failures": 0}], NAMES)
