import numpy
import pytest

from measure import biquad

F0, Q, GAIN = 125e3, 5.5, 0.8


def responses(f0=F0, q=Q, gain=GAIN, start=1e3, stop=10e6, points=2001):
    frequency = numpy.logspace(numpy.log10(start), numpy.log10(stop), points)
    s = 2j * numpy.pi * frequency
    w0 = 2 * numpy.pi * f0
    denominator = s**2 + s * w0 / q + w0**2
    return frequency, gain * s * w0 / q / denominator, w0**2 / denominator, s**2 / denominator


@pytest.mark.parametrize("f0,q", [(125e3, 5.5), (110e3, 4.0), (140e3, 8.0)])
def test_known_sections(f0, q):
    frequency, bp, lp, hp = responses(f0, q)
    found, quality, peak = biquad.bandpass(frequency, bp)
    assert found == pytest.approx(f0, rel=2e-3)
    assert quality == pytest.approx(q, rel=1e-2)
    assert peak == pytest.approx(GAIN, rel=1e-3)
    for measure in (biquad.lowpass, biquad.highpass):
        found, quality = measure(frequency, lp if measure is biquad.lowpass else hp)
        assert found == pytest.approx(f0, rel=2e-3)
        assert quality == pytest.approx(q, rel=1e-2)


def test_factor_of_two_is_seen():
    frequency, bp, _, _ = responses(f0=62.5e3, q=11.0)
    found, quality, _ = biquad.bandpass(frequency, bp)
    assert abs(found / F0 - 1) > 0.4
    assert abs(quality / Q - 1) > 0.5


def test_inverted_sign_keeps_magnitude_but_lowpass_needs_the_right_section():
    frequency, bp, lp, hp = responses()
    assert biquad.bandpass(frequency, -bp)[0] == pytest.approx(F0, rel=2e-3)
    with pytest.raises(biquad.MeasureError):
        biquad.lowpass(frequency, hp)
    with pytest.raises(biquad.MeasureError):
        biquad.highpass(frequency, lp)


def test_rejection_at_250k():
    frequency, bp, _, _ = responses()
    rejection = 20 * numpy.log10(biquad.bandpass(frequency, bp)[2] / biquad.gain_at(frequency, bp, 250e3))
    # a second-order band-pass with Q 5.5 is 18.3 dB down an octave above f0
    assert rejection == pytest.approx(18.3, abs=0.1)


def test_peak_at_edge_fails():
    frequency, bp, _, _ = responses(start=130e3)
    with pytest.raises(biquad.MeasureError):
        biquad.bandpass(frequency, bp)


@pytest.mark.parametrize("broken", ["nan", "short", "shape", "backwards", "empty"])
def test_garbled_input_fails(broken):
    frequency, bp, _, _ = responses()
    if broken == "nan":
        bp = bp.copy()
        bp[100] = numpy.nan
    elif broken == "short":
        frequency, bp = frequency[:3], bp[:3]
    elif broken == "shape":
        bp = bp[:-1]
    elif broken == "backwards":
        frequency = frequency[::-1]
    else:
        frequency, bp = [], []
    with pytest.raises(biquad.MeasureError):
        biquad.bandpass(frequency, bp)


def test_parasitic_pole_far_above_f0_barely_moves_the_result():
    frequency, bp, lp, hp = responses()
    pole = 1 / (1 + 1j * frequency / 10e6)
    for measure, response in ((biquad.lowpass, lp * pole), (biquad.highpass, hp * pole)):
        found, quality = measure(frequency, response)
        assert found == pytest.approx(F0, rel=5e-3)
        assert quality == pytest.approx(Q, rel=2e-2)


def test_wrong_section_fails():
    frequency, bp, lp, hp = responses()
    for measure, response in ((biquad.lowpass, bp), (biquad.lowpass, hp), (biquad.highpass, lp), (biquad.highpass, bp)):
        with pytest.raises(biquad.MeasureError):
            measure(frequency, response)
