import numpy
import pytest

from measure import loop

A0, P1, P2 = 1000.0, 1e3, 1e6


def frequencies(points_per_decade=40, start=10.0, stop=1e8):
    return numpy.logspace(numpy.log10(start), numpy.log10(stop), int(numpy.log10(stop / start) * points_per_decade) + 1)


def amplifier(frequency, a0=A0, p1=P1, p2=P2):
    s = 1j * frequency
    return a0 / ((1 + s / p1) * (1 + s / p2))


def injections(frequency, zi, zo, **poles):
    """v(a), v(b), i(a), i(b) of a loop whose amplifier drives side a through zo from side b, loaded by zi."""
    a = amplifier(frequency, **poles)
    tv = a + zo / zi
    ratio = zi * (1 + a) / zo
    vb = numpy.ones_like(a)
    return -tv * vb, vb, ratio / (1 + ratio), 1 / (1 + ratio)


def exact_margin(zi, zo, **poles):
    frequency = frequencies(20000, 1e4, 1e8)
    gain = amplifier(frequency, **poles) * zi / (zi + zo)
    index = numpy.argmin(abs(abs(gain) - 1))
    return 180 + numpy.degrees(numpy.angle(gain[index])), frequency[index]


@pytest.mark.parametrize("zi,zo", [(1e4, 1e4), (1e3, 1e4), (1e5, 2e3)])
def test_double_injection_gives_the_loaded_loop_gain(zi, zo):
    frequency = frequencies()
    found = loop.double_injection(*injections(frequency, zi, zo))
    assert numpy.allclose(found, amplifier(frequency) * zi / (zi + zo), rtol=1e-9)


@pytest.mark.parametrize("zi,zo", [(1e4, 1e4), (1e3, 1e4), (1e5, 2e3)])
def test_margin_and_crossing_of_a_two_pole_loop(zi, zo):
    frequency = frequencies()
    margin, unity = loop.phase_margin(frequency, loop.double_injection(*injections(frequency, zi, zo)))
    expected, at = exact_margin(zi, zo)
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(at, rel=0.02)


def test_voltage_run_alone_misreads_a_loop_with_a_low_impedance_load():
    frequency = frequencies()
    va, vb, _, _ = injections(frequency, 1e3, 1e4)
    with pytest.raises(loop.LoopError, match="never crosses"):
        loop.phase_margin(frequency, -va / vb)
    margin, _ = loop.phase_margin(frequency, loop.double_injection(*injections(frequency, 1e3, 1e4)))
    assert margin == pytest.approx(exact_margin(1e3, 1e4)[0], abs=0.5)


def test_factor_of_two_in_gain_is_seen():
    frequency = frequencies()
    margin, unity = loop.phase_margin(frequency, amplifier(frequency))
    doubled, at = loop.phase_margin(frequency, 2 * amplifier(frequency))
    assert margin - doubled > 5
    assert at / unity > 1.3


def test_swapped_sides_are_refused_or_read_otherwise():
    frequency = frequencies()
    va, vb, ia, ib = injections(frequency, 1e4, 1e4)
    right, _ = loop.phase_margin(frequency, loop.double_injection(va, vb, ia, ib))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, loop.double_injection(vb, va, ib, ia))
    assert right == pytest.approx(exact_margin(1e4, 1e4)[0], abs=0.5)


def test_positive_feedback_is_refused():
    frequency = frequencies()
    with pytest.raises(loop.LoopError, match="not negative"):
        loop.phase_margin(frequency, -amplifier(frequency))


KNOTS = [10, 1e4, 5e4, 2e5, 1e8]
LEVELS = [40, -10, 10, -10, -60]
PHASES = {"first": [0, -170, -60, -60, -180], "last": [0, -60, -60, -170, -180]}
# crossings at log shares 0.8, 0.5 and 0.5 of their segments
EXPECTED = {"first": [44.0, 65.0, 120.0], "last": [132.0, 120.0, 65.0]}


@pytest.mark.parametrize("worst", ["first", "last"])
def test_the_smallest_margin_of_several_crossings(worst):
    frequency = frequencies(200)
    place = numpy.log10(frequency)
    level = numpy.interp(place, numpy.log10(KNOTS), LEVELS)
    phase = numpy.interp(place, numpy.log10(KNOTS), PHASES[worst])
    gain = 10 ** (level / 20) * numpy.exp(1j * numpy.radians(phase))
    found = [margin for _, margin in loop.margins(frequency, gain)]
    assert found == pytest.approx(EXPECTED[worst], abs=0.2)
    margin, _ = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(min(EXPECTED[worst]), abs=0.2)


def test_gain_that_never_crosses_fails():
    frequency = frequencies()
    with pytest.raises(loop.LoopError, match="never crosses"):
        loop.phase_margin(frequency, 1e-3 * amplifier(frequency))
    with pytest.raises(loop.LoopError, match="never crosses"):
        loop.phase_margin(frequency[:100], 1e6 * amplifier(frequency[:100]))


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "empty", "falling"])
def test_garbled_inputs_fail(garble):
    frequency = frequencies()
    va, vb, ia, ib = injections(frequency, 1e4, 1e4)
    if garble == "nan":
        va[7] = numpy.nan
    if garble == "short":
        ib = ib[:-1]
    if garble == "zero":
        vb[3] = 0
    if garble == "empty":
        va = vb = ia = ib = numpy.array([])
    if garble == "falling":
        frequency = frequency[::-1]
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, loop.double_injection(va, vb, ia, ib))


def test_impedance_at_125_khz():
    frequency = frequencies()
    impedance = 50 + 1j * frequency * 1e-4
    assert loop.at_frequency(frequency, impedance, 125e3) == pytest.approx(abs(50 + 12.5j), rel=1e-3)
    assert loop.at_frequency(frequency, impedance, 125e3) != pytest.approx(abs(50 + 25j), rel=0.05)
    with pytest.raises(loop.LoopError):
        loop.at_frequency(frequency[:50], impedance[:50], 125e3)
