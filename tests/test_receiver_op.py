import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))
import receiver_op  # noqa: E402

ACTIVE = "op_state = {code} 1.0 1.0 0.5 45.0\n"
SNAPSHOT = "op_state = {code} 0.01 0.02 0.435 12.0\n"


def section(code, notes="", state=ACTIVE):
    return f"op_begin = {code}\n{notes}" + state.format(code=code)


def test_newton_and_stepping_are_dc_solutions():
    log = section(0) + section(1, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    found = receiver_op.parse(log, codes=[0, 1])
    assert found[0][0] == "newton"
    assert found[1][0] == "dynamic gmin"
    assert receiver_op.summary(found) == (2, 0)


def test_transient_fallback_is_not_a_dc_solution():
    notes = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
             "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
             "Note: Transient op finished successfully\n")
    found = receiver_op.parse(section(9, notes, SNAPSHOT) + section(8), codes=[8, 9])
    assert found[9][0] == "transient"
    assert found[8][0] == "newton"
    assert receiver_op.summary(found) == (1, 1)


def test_an_active_fallback_still_counts_as_a_fallback():
    found = receiver_op.parse(section(7, "Note: Transient op started\nNote: Transient op finished successfully\n"), codes=[7])
    assert receiver_op.summary(found) == (0, 1)


def test_dc_solution_in_the_wrong_state_is_not_active():
    found = receiver_op.parse(section(3, "", SNAPSHOT), codes=[3])
    assert found[3][0] == "newton"
    assert receiver_op.summary(found) == (0, 0)


@pytest.mark.parametrize("log", ["", "op_begin = 4\nError: no convergence in op\n",
                                 "op_begin = 4\nop_state = 4 nan garbled\n", "op_begin = 4\nop_state = 5 1 1 0.5 40\n"])
def test_missing_or_garbled_code_fails(log):
    found = receiver_op.parse(log, codes=[4])
    assert found[4][0] == "failed"
    assert receiver_op.summary(found) == (0, 1)


def test_failed_transient_fallback_fails():
    found = receiver_op.parse(section(2, "Note: Transient op started\nError: Transient op failed\n"), codes=[2])
    assert found[2][0] == "failed"
