import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))
import receiver_op  # noqa: E402

ACTIVE = "op_state = {code} 1.0 1.0 0.5 45.0\n"
SNAPSHOT = "op_state = {code} 0.01 0.02 0.435 12.0\n"


def run(code, notes="", state=ACTIVE):
    return receiver_op.parse(notes + state.format(code=code), code)


def test_newton_and_stepping_are_dc_solutions():
    found = {0: run(0), 1: run(1, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")}
    assert found[0][0] == "newton"
    assert found[1][0] == "dynamic gmin"
    assert found[0][1:] == (1.0, 1.0, 0.5, 45.0)
    assert receiver_op.summary(found) == (2, 0)


def test_transient_fallback_is_not_a_dc_solution():
    notes = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
             "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
             "Note: Transient op finished successfully\n")
    found = {9: run(9, notes, SNAPSHOT), 8: run(8)}
    assert found[9][0] == "transient"
    assert found[8][0] == "newton"
    assert receiver_op.summary(found) == (1, 1)


def test_an_active_fallback_still_counts_as_a_fallback():
    found = {7: run(7, "Note: Transient op started\nNote: Transient op finished successfully\n")}
    assert receiver_op.summary(found) == (0, 1)


def test_dc_solution_in_the_wrong_state_is_not_active():
    found = {3: run(3, "", SNAPSHOT)}
    assert found[3][0] == "newton"
    assert receiver_op.summary(found) == (0, 0)


@pytest.mark.parametrize("log", ["", "Error: no convergence in op\nop simulation(s) aborted\n",
                                 "op_state = 4 nan garbled\n", "op_state = 5 1 1 0.5 40\n",
                                 "Error: Transient op failed, timestep too small\nop_state = 4 1 1 0.5 40\n"])
def test_missing_garbled_or_failed_code_fails(log):
    found = {4: receiver_op.parse(log, 4)}
    assert found[4][0] == "failed"
    assert receiver_op.summary(found) == (0, 1)


@pytest.mark.parametrize("values,active", [((1.0, 1.0, 0.5), True), ((0.2, 1.0, 0.5), False), ((1.0, 0.2, 0.5), False),
                                           ((1.0, 1.0, 0.30), False), ((1.0, 1.0, 0.70), False)])
def test_active_needs_bgood_run_and_vcm(values, active):
    assert receiver_op.active(*values) is active
