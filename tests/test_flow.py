from pathlib import Path

import pytest

from measure import flow
from measure.biquad import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_clean_run():
    violations, counts, slacks = flow.figures(CASES / "clean")
    assert violations == 0
    assert set(counts) == {"routing DRC errors", "antenna nets", "max slew", "max capacitance", "max fanout"}
    assert slacks == {"setup": pytest.approx(12498.8), "hold": pytest.approx(0.122965)}


def test_every_kind_of_violation_counts_and_negative_slack_keeps_its_sign():
    violations, counts, slacks = flow.figures(CASES / "violated")
    assert violations == 5
    assert counts["routing DRC errors"] == 3 and counts["antenna nets"] == 1 and counts["max fanout"] == 1
    assert slacks["setup"] == pytest.approx(-0.25)
    assert slacks["hold"] == pytest.approx(-0.031)


@pytest.mark.parametrize("case", ["missing", "garbled", "absent"])
def test_missing_or_garbled_metrics_fail(case):
    with pytest.raises(MeasureError):
        flow.figures(CASES / case)
