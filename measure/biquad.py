"""f0 and Q of a second-order section from its low-pass, band-pass and high-pass responses."""
import numpy


class MeasureError(ValueError):
    pass


def _check(frequency, response):
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 5:
        raise MeasureError("frequency and response must be equal one-dimensional arrays of 5 points or more")
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(response)):
        raise MeasureError("response holds a value that is not finite")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    return frequency, response


def _crossing(frequency, values, level, rising):
    """Log-interpolated frequencies where values cross level in the given sense."""
    found = []
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if (low < level <= high) if rising else (low > level >= high):
            share = (level - low) / (high - low)
            found.append(float(numpy.exp(numpy.log(frequency[index]) + share * numpy.log(frequency[index + 1] / frequency[index]))))
    return found


def _peak(frequency, magnitude):
    index = int(numpy.argmax(magnitude))
    if index in (0, len(magnitude) - 1):
        raise MeasureError("the peak lies at the edge of the sweep")
    x = numpy.log(frequency[index - 1:index + 2])
    y = numpy.log(magnitude[index - 1:index + 2])
    curve = numpy.polyfit(x, y, 2)
    centre = -curve[1] / (2 * curve[0])
    return float(numpy.exp(centre)), float(numpy.exp(numpy.polyval(curve, centre)))


def bandpass(frequency, response):
    """(f0, Q, peak gain) of a band-pass response: peak and -3 dB bandwidth."""
    frequency, response = _check(frequency, response)
    magnitude = abs(response)
    f0, peak = _peak(frequency, magnitude)
    level = peak / numpy.sqrt(2)
    below = [f for f in _crossing(frequency, magnitude, level, True) if f < f0]
    above = [f for f in _crossing(frequency, magnitude, level, False) if f > f0]
    if not below or not above:
        raise MeasureError("the sweep does not reach both -3 dB points")
    return f0, f0 / (above[0] - below[-1]), peak


def _ratio(frequency, response, at, factor):
    """|H| a factor of two inward from the end at index at, over |H| at that end."""
    other = numpy.interp(numpy.log(frequency[at] * factor), numpy.log(frequency), abs(response))
    return other / abs(response[at])


def _quadrature(frequency, response):
    """f0 where the phase has fallen 90 degrees from its low-frequency value, and |H(f0)|."""
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response * numpy.exp(-1j * numpy.angle(response[0])))))
    found = _crossing(frequency, phase, -90.0, False)
    if len(found) != 1:
        raise MeasureError(f"the phase passes -90 degrees from its low-frequency value {len(found)} times")
    f0 = found[0]
    if frequency[0] > f0 / 10:
        raise MeasureError("the sweep starts too close to f0 for the low-frequency asymptote")
    return f0, float(numpy.exp(numpy.interp(numpy.log(f0), numpy.log(frequency), numpy.log(abs(response)))))


def lowpass(frequency, response):
    """(f0, Q) of a low-pass response: -90 degrees from its DC phase, and the gain there over the DC gain."""
    frequency, response = _check(frequency, response)
    if abs(_ratio(frequency, response, 0, 2.0) - 1) > 0.05:
        raise MeasureError("the response is not flat at the low end, so it is no low-pass")
    f0, gain = _quadrature(frequency, response)
    return f0, gain / abs(response[0])


def highpass(frequency, response):
    """(f0, Q) of a high-pass response: -90 degrees from its low-frequency phase, and the gain there over the
    high-frequency gain that the 40 dB/decade asymptote at the low end gives. The high end is not used, because
    the poles of a real section roll it off."""
    frequency, response = _check(frequency, response)
    if abs(_ratio(frequency, response, 0, 2.0) / 4 - 1) > 0.05:
        raise MeasureError("the response does not rise 40 dB a decade at the low end, so it is no high-pass")
    f0, gain = _quadrature(frequency, response)
    low = frequency[0] / f0
    return f0, gain / (abs(response[0]) * (1 - low**2) / low**2)


def gain_at(frequency, response, where):
    frequency, response = _check(frequency, response)
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasureError(f"{where:g} Hz is outside the sweep")
    return float(numpy.interp(numpy.log(where), numpy.log(frequency), abs(response)))
