import numpy
import pytest

from measure import correlator
from measure.biquad import MeasureError

PATTERN = "10110010"
BIT, CLOCK = correlator.BIT, correlator.CLOCK
WIDTHS = {"nominal": 0.0, "wide": 0.4, "narrow": -0.4}
LATENCY = 60e-6
LEVEL = 0.6


def test_found():
    assert correlator.found(PATTERN, PATTERN) == 0
    assert correlator.found("01011001", PATTERN) == 1
    assert correlator.found("01100101", PATTERN) is None
    assert correlator.found("0" * 16, PATTERN) is None
    with pytest.raises(MeasureError):
        correlator.found("1011x010", PATTERN)


def test_plan_covers_every_phase_in_whole_bit_slots():
    cases = correlator.plan(PATTERN, 0.0, WIDTHS)
    assert len(cases) == 24 + 8 + 7 + 2
    offsets = [(case.start % BIT) / CLOCK for case in cases[:8]]
    assert sorted(round(offset * 8) for offset in offsets) == [9 * n for n in range(8)]
    assert all(later.start > earlier.clear for earlier, later in zip(cases, cases[1:]))
    assert [case.extension for case in cases[:24:8]] == [0.0, 0.4, -0.4]


def test_bursts_move_only_their_ends():
    wide = correlator.Case("wide", PATTERN, 0.4, 1e-3, 3e-3)
    narrow = correlator.Case("narrow", PATTERN, -0.4, 1e-3, 3e-3)
    assert correlator.bursts(wide)[0] == pytest.approx((1e-3, 1e-3 + 1.4 * BIT))
    assert correlator.bursts(wide)[1] == pytest.approx((1e-3 + 2 * BIT, 1e-3 + 4.4 * BIT))
    assert correlator.bursts(narrow)[2] == pytest.approx((1e-3 + 6 * BIT, 1e-3 + 6.6 * BIT))
    assert correlator.bursts(correlator.Case("idle", "0" * 16, 0.0, 0.0, 1.0)) == []


def run(cases, wake_at=7.8, extra=(), drop=(), fall_early=(), stuck=(), step=0.5e-6):
    """data from the bursts delayed by LATENCY, and wake from an ideal correlator, with chosen faults."""
    stop = cases[-1].clear + 2 * BIT
    time = numpy.arange(0, stop, step)
    data, wake = numpy.zeros_like(time), numpy.zeros_like(time)
    for case in cases:
        for on, off in correlator.bursts(case):
            data[(time >= on + LATENCY) & (time < off + LATENCY)] = 1.2
        offset = correlator.found(case.word, PATTERN)
        rise = case.start + LATENCY + ((offset if offset is not None else 0) + wake_at) * BIT
        if (offset is not None and case.name not in drop) or case.name in extra:
            fall = case.clear + 2 * CLOCK
            if case.name in fall_early:
                fall = rise + BIT
            if case.name in stuck:
                fall = case.clear + 6 * CLOCK
            wake[(time >= rise) & (time < fall)] = 1.2
    return time, wake, data


@pytest.fixture(scope="module")
def cases():
    return correlator.plan(PATTERN, 100e-6, WIDTHS)


def test_a_correct_correlator_passes(cases):
    time, wake, data = run(cases)
    failures, delays = correlator.judge(time, wake, data, LEVEL, cases, PATTERN)
    assert failures == []
    assert len(delays) == 25
    assert delays == pytest.approx([7.8] * 25, abs=0.01)


@pytest.mark.parametrize("fault,words", [
    ({"extra": ["bit 3 flipped"]}, "woke at"),
    ({"extra": ["carrier held"]}, "woke at"),
    ({"drop": ["wide phase 5"]}, "rose 0 times"),
    ({"fall_early": ["narrow phase 2"]}, "fell before clear"),
    ({"stuck": ["nominal phase 1"]}, "still high after clear"),
])
def test_each_fault_is_named(cases, fault, words):
    failures, _ = correlator.judge(*run(cases, **fault), LEVEL, cases, PATTERN)
    assert len(failures) >= 1
    assert any(words in failure for failure in failures)


def test_an_unknown_wake_fails(cases):
    time, wake, data = run(cases)
    idle = next(case for case in cases if case.name == "idle")
    wake[(time > idle.start) & (time < idle.start + 2 * CLOCK)] = 0.6
    failures, _ = correlator.judge(time, wake, data, LEVEL, cases, PATTERN)
    assert len(failures) == 1
    assert "unknown" in failures[0]


@pytest.mark.parametrize("wake_at", [6.5, 9.3])
def test_wake_before_the_eighth_bit_or_late_fails(cases, wake_at):
    failures, _ = correlator.judge(*run(cases, wake_at=wake_at), LEVEL, cases, PATTERN)
    assert len(failures) == 25


def test_a_short_or_broken_run_fails(cases):
    time, wake, data = run(cases)
    cut = time < cases[-1].clear
    with pytest.raises(MeasureError):
        correlator.judge(time[cut], wake[cut], data[cut], LEVEL, cases, PATTERN)
    wake[100] = numpy.nan
    with pytest.raises(MeasureError):
        correlator.judge(time, wake, data, LEVEL, cases, PATTERN)


def test_width_errors(cases):
    time, _, data = run(cases)
    wide = next(case for case in cases if case.name == "wide phase 0")
    narrow = next(case for case in cases if case.name == "narrow phase 3")
    assert correlator.width_errors(time, data, LEVEL, wide) == pytest.approx([40, 20, 40], abs=0.5)
    assert correlator.width_errors(time, data, LEVEL, narrow) == pytest.approx([-40, -20, -40], abs=0.5)
    data[(time > wide.start + 2.5 * BIT) & (time < wide.start + 2.6 * BIT)] = 0
    with pytest.raises(MeasureError):
        correlator.width_errors(time, data, LEVEL, wide)
