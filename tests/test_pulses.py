import numpy
import pytest

from measure import pulses
from measure.biquad import MeasureError

PATTERN = "10110010"
BIT = 125e-6
START = 100e-6


def waveform(pattern=PATTERN, latency=40e-6, stretch=None, high=1.2, invert=False, step=0.5e-6):
    time = numpy.arange(0, START + (len(pattern) + 2) * BIT, step)
    voltage = numpy.zeros_like(time)
    for number, (rise, fall) in enumerate(pulses.expected_pulses(pattern, START, BIT)):
        extra = (stretch or {}).get(number, 0.0) * (fall - rise)
        voltage[(time >= rise + latency) & (time < fall + latency + extra)] = high
    if invert:
        voltage = high - voltage
    return time, voltage


def test_clean_pattern():
    errors, width, latency = pulses.decode(*waveform(), 0.6, PATTERN, START, BIT)
    assert errors == 0
    assert width < 1.0
    assert latency == pytest.approx(40e-6, abs=1e-6)


@pytest.mark.parametrize("stretch,expected", [({0: 0.3}, 30.0), ({1: -0.2, 2: 0.1}, 20.0), ({1: 0.1, 2: -0.35}, 35.0)])
def test_width_error_is_the_worst_pulse_in_any_order(stretch, expected):
    errors, width, _ = pulses.decode(*waveform(stretch=stretch), 0.6, PATTERN, START, BIT)
    assert width == pytest.approx(expected, abs=1.0)
    assert errors == 0


def test_doubled_pulse_is_caught():
    errors, width, _ = pulses.decode(*waveform(stretch={0: 1.0}), 0.6, PATTERN, START, BIT)
    assert width >= 99.0
    assert errors >= 1


def test_inverted_output_fails():
    errors, width, _ = pulses.decode(*waveform(invert=True), 0.6, PATTERN, START, BIT)
    assert errors == len(PATTERN)
    assert width == 100.0


def test_wrong_pattern_counts_bits():
    errors, _, _ = pulses.decode(*waveform(pattern="10110110"), 0.6, PATTERN, START, BIT)
    assert errors == 1


def test_silent_output_fails():
    time, voltage = waveform()
    errors, width, _ = pulses.decode(time, voltage * 0, 0.6, PATTERN, START, BIT)
    assert errors == len(PATTERN) and width == 100.0


@pytest.mark.parametrize("broken", ["nan", "shape", "pattern", "short"])
def test_garbled_input_fails(broken):
    time, voltage = waveform()
    pattern = PATTERN
    if broken == "nan":
        voltage[10] = numpy.nan
    elif broken == "shape":
        voltage = voltage[:-1]
    elif broken == "pattern":
        pattern = "10x1"
    else:
        time, voltage = time[: len(time) // 2], voltage[: len(time) // 2]
    with pytest.raises(MeasureError):
        pulses.decode(time, voltage, 0.6, pattern, START, BIT)
