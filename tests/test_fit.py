import numpy
import pytest

from measure import fit


def test_input_load_of_two_resistors_and_a_capacitor():
    frequency = numpy.logspace(4, 6, 201)
    admittance = 1 / 4.8e6 + 2j * numpy.pi * frequency * 0.15e-12
    resistance, capacitance = fit.input_load(frequency, admittance, 125e3)
    assert resistance == pytest.approx(2.4e6, rel=1e-6)
    assert capacitance == pytest.approx(0.15e-12, rel=1e-6)


def test_input_load_refuses_an_active_or_garbled_load():
    frequency = numpy.logspace(4, 6, 201)
    with pytest.raises(fit.FitError):
        fit.input_load(frequency, -1 / 4.8e6 + 0j * frequency, 125e3)
    with pytest.raises(fit.FitError):
        fit.input_load(frequency, numpy.full(201, numpy.nan, dtype=complex), 125e3)
    with pytest.raises(fit.FitError):
        fit.input_load(frequency[:100], numpy.ones(201, dtype=complex), 125e3)


def test_single_pole():
    frequency = numpy.logspace(2, 7, 251)
    impedance = 2.5e6 / (1 + 2j * numpy.pi * frequency * 10e-6)
    resistance, tau = fit.single_pole(frequency, impedance)
    assert resistance == pytest.approx(2.5e6, rel=1e-3)
    assert tau == pytest.approx(10e-6, rel=5e-3)
    # a factor of two in the capacitance shows
    assert fit.single_pole(frequency, 2.5e6 / (1 + 2j * numpy.pi * frequency * 20e-6))[1] == pytest.approx(20e-6, rel=5e-3)


def test_single_pole_needs_its_low_end_and_its_corner():
    frequency = numpy.logspace(2, 7, 251)
    with pytest.raises(fit.FitError):
        fit.single_pole(frequency[150:], 2.5e6 / (1 + 2j * numpy.pi * frequency[150:] * 10e-6))
    with pytest.raises(fit.FitError):
        fit.single_pole(frequency, numpy.full(251, 2.5e6, dtype=complex))


def test_trip_points_of_a_comparator_with_hysteresis():
    level = numpy.arange(0, 0.6, 0.001)
    rising = numpy.where(level > 0.3505, 1.2, 0.0)
    assert fit.trip(level, rising, 0.6, True) == pytest.approx(0.3505, abs=1e-9)
    # the falling sweep is written against the falling level
    falling = numpy.where(level[::-1] > 0.3155, 1.2, 0.0)
    assert fit.trip(level[::-1], falling, 0.6, False) == pytest.approx(0.3155, abs=1e-9)


def test_trip_refuses_a_sweep_in_the_wrong_sense_or_without_a_step():
    level = numpy.arange(0, 0.6, 0.001)
    with pytest.raises(fit.FitError):
        fit.trip(level, numpy.where(level > 0.35, 1.2, 0.0), 0.6, False)
    with pytest.raises(fit.FitError):
        fit.trip(level, numpy.zeros_like(level), 0.6, True)


def test_mean_over_whole_periods():
    time = numpy.linspace(0, 40e-6, 4001)
    value = 5e-9 + 1e-7 * numpy.abs(numpy.sin(2 * numpy.pi * 125e3 * time))
    assert fit.mean_over(time, value, 24e-6, 40e-6) == pytest.approx(5e-9 + 2e-7 / numpy.pi, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.mean_over(time, value, 24e-6, 41e-6)


@pytest.mark.parametrize("gain,offset,smoothing", [(1.0, 12e-9, 3e-9), (0.5, -4e-9, 10e-9), (2.0, 0.0, 0.5e-9)])
def test_rectifier_parameters_come_back(gain, offset, smoothing):
    amplitudes = (0.0, 100e-9, 300e-9)
    means = [offset + gain * fit.rectified_mean(amplitude, smoothing) for amplitude in amplitudes]
    found = fit.rectifier(amplitudes, means)
    assert found[0] == pytest.approx(gain, rel=1e-3)
    assert found[1] == pytest.approx(offset, abs=1e-15)
    assert found[2] == pytest.approx(smoothing, rel=2e-2)


def test_rectifier_refuses_an_output_that_falls_or_is_missing():
    amplitudes = (0.0, 100e-9, 300e-9)
    with pytest.raises(fit.FitError):
        fit.rectifier(amplitudes, [12e-9, 80e-9, 70e-9])
    with pytest.raises(fit.FitError):
        fit.rectifier(amplitudes, [12e-9, -80e-9, -200e-9])
    with pytest.raises(fit.FitError):
        fit.rectifier(amplitudes, [12e-9, 80e-9])
    with pytest.raises(fit.FitError):
        fit.rectifier(amplitudes, [12e-9, numpy.nan, 200e-9])


def test_pair_limit():
    assert fit.pair_limit(27) == pytest.approx(2 * 1.3 * 0.025868, rel=1e-3)
    assert fit.pair_limit(125) / fit.pair_limit(-40) == pytest.approx(398.15 / 233.15, rel=1e-6)
