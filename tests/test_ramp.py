import numpy
import pytest

from measure import ramp
from measure.biquad import MeasureError

CARRIER = 125e3


def carrier(amplitude_start, slope, start=200e-6, stop=700e-6, step=0.2e-6, phase=0.3):
    time = numpy.arange(0, stop, step)
    envelope = numpy.where(time > start, amplitude_start + slope * (time - start), 0.0)
    return time, envelope * numpy.sin(2 * numpy.pi * CARRIER * time + phase) + 1.65


def test_ramped_amplitude_is_read_at_the_moment():
    time, voltage = carrier(2e-3, 10.0)
    for moment, expected in ((300e-6, 3e-3), (500e-6, 5e-3)):
        assert ramp.carrier_amplitude(time, voltage, moment, CARRIER) == pytest.approx(expected, rel=2e-3)


def test_amplitude_of_twice_the_carrier_reads_twice():
    time, voltage = carrier(2e-3, 10.0)
    single = ramp.carrier_amplitude(time, voltage, 400e-6, CARRIER)
    double = ramp.carrier_amplitude(time, 2 * (voltage - 1.65), 400e-6, CARRIER)
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_amplitude_needs_the_window():
    time, voltage = carrier(2e-3, 10.0)
    with pytest.raises(MeasureError):
        ramp.carrier_amplitude(time, voltage, 10e-6, CARRIER)
    with pytest.raises(MeasureError):
        ramp.carrier_amplitude(time, voltage, 800e-6, CARRIER)
    broken = voltage.copy()
    broken[1500] = numpy.nan
    with pytest.raises(MeasureError):
        ramp.carrier_amplitude(time, broken, 400e-6, CARRIER)


def step(time, moment, high=1.2):
    return numpy.where(time > moment, high, 0.0)


def test_first_rise_and_its_failures():
    time = numpy.linspace(0, 1e-3, 5001)
    assert ramp.first_rise(time, step(time, 0.6e-3), 0.6, 0.2e-3) == pytest.approx(0.6e-3, abs=0.3e-6)
    assert numpy.isnan(ramp.first_rise(time, step(time, 0.6e-3) * 0, 0.6, 0.2e-3))
    assert numpy.isnan(ramp.first_rise(time, step(time, 0.1e-3), 0.6, 0.2e-3))
    inverted = 1.2 - step(time, 0.6e-3)
    assert numpy.isnan(ramp.first_rise(time, inverted, 0.6, 0.2e-3))
    with pytest.raises(MeasureError):
        ramp.first_rise(time, step(time, 0.6e-3), 0.6, 2e-3)


def test_first_rise_takes_the_earlier_of_two_edges():
    time = numpy.linspace(0, 1e-3, 5001)
    early = step(time, 0.3e-3) - step(time, 0.35e-3) + step(time, 0.7e-3)
    late = step(time, 0.5e-3) - step(time, 0.55e-3) + step(time, 0.8e-3)
    assert ramp.first_rise(time, early, 0.6, 0.2e-3) == pytest.approx(0.3e-3, abs=0.3e-6)
    assert ramp.first_rise(time, late, 0.6, 0.2e-3) == pytest.approx(0.5e-3, abs=0.3e-6)


def test_toggles_count_both_edges():
    time = numpy.linspace(0, 1e-3, 5001)
    pulse = step(time, 0.3e-3) - step(time, 0.4e-3)
    assert ramp.toggles(time, pulse, 0.6, 0, 1e-3) == 2
    assert ramp.toggles(time, pulse, 0.6, 0.35e-3, 1e-3) == 1
    assert ramp.toggles(time, pulse, 0.6, 0.5e-3, 1e-3) == 0
