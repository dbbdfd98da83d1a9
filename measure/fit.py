"""Model parameters from block responses: input load, envelope pole, slicer trip points and rectifier gain."""
import numpy

BOLTZMANN_OVER_CHARGE = 8.617333e-5
# slope factor of the weak-inversion pairs, a typical value and not fitted
SLOPE_FACTOR = 1.3


class FitError(ValueError):
    pass


def _arrays(*columns):
    arrays = [numpy.asarray(column) for column in columns]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays) or len(arrays[0]) < 2:
        raise FitError("the columns must be equal one-dimensional arrays of 2 points or more")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise FitError("a column holds a value that is not finite")
    return arrays


def _at(frequency, values, where):
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequencies must be positive and rising")
    if not frequency[0] <= where <= frequency[-1]:
        raise FitError(f"{where:g} Hz is outside the sweep")
    return numpy.interp(numpy.log(where), numpy.log(frequency), values)


def input_load(frequency, admittance, where):
    """(resistance from each input to the common node, capacitance across the inputs) from the differential
    input admittance at the frequency where."""
    frequency, admittance = _arrays(frequency, admittance)
    conductance = _at(frequency, admittance.real, where)
    susceptance = _at(frequency, admittance.imag, where)
    if conductance <= 0 or susceptance < 0:
        raise FitError(f"the input admittance {conductance:.3g}{susceptance:+.3g}j S is not a passive load")
    return float(1 / (2 * conductance)), float(susceptance / (2 * numpy.pi * where))


def single_pole(frequency, impedance):
    """(dc resistance, time constant) of a first-order low-pass impedance, from its lowest point and its -3 dB
    frequency."""
    frequency, impedance = _arrays(frequency, impedance)
    magnitude = abs(impedance)
    resistance = magnitude[0]
    if abs(numpy.angle(impedance[0], deg=True)) > 2:
        raise FitError("the sweep starts too close to the pole for the dc resistance")
    below = numpy.flatnonzero(magnitude < resistance / numpy.sqrt(2))
    if not len(below):
        raise FitError("the impedance never falls 3 dB")
    index = below[0]
    share = (numpy.log(resistance / numpy.sqrt(2)) - numpy.log(magnitude[index - 1])) / \
        (numpy.log(magnitude[index]) - numpy.log(magnitude[index - 1]))
    corner = numpy.exp(numpy.log(frequency[index - 1]) + share * numpy.log(frequency[index] / frequency[index - 1]))
    return float(resistance), float(1 / (2 * numpy.pi * corner))


def trip(level, output, threshold, rising):
    """The input level at which a swept comparator's output first crosses threshold, rising or falling; the
    midpoint of the two sweep points around the step."""
    level, output = _arrays(level, output)
    above = output > threshold
    if above[0] == rising:
        raise FitError(f"the output starts {'high' if rising else 'low'}, so the sweep never trips it")
    changed = numpy.flatnonzero(above[1:] != above[:-1])
    if not len(changed):
        raise FitError("the output never trips over the sweep")
    index = changed[0]
    return float((level[index] + level[index + 1]) / 2)


def mean_over(time, value, start, stop):
    """Mean of value over start to stop by the trapezoidal rule."""
    time, value = _arrays(time, value)
    if numpy.any(numpy.diff(time) < 0) or time[0] > start or time[-1] < stop or stop <= start:
        raise FitError(f"the waveform does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, value)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2 / (stop - start))


def rectified_mean(amplitude, smoothing, points=4000):
    """Mean over a period of sqrt(i^2 + smoothing^2) - smoothing for a sine current of the given amplitude."""
    phase = (numpy.arange(points) + 0.5) * numpy.pi / points
    current = amplitude * numpy.sin(phase)
    return float(numpy.mean(numpy.sqrt(current**2 + smoothing**2)) - smoothing)


def rectifier(amplitudes, means):
    """(gain, offset, smoothing) of the smooth full-wave rectifier gain * (sqrt(i^2 + s^2) - s) + offset whose
    mean output matches means for sine input currents of amplitudes (0, low, high)."""
    if len(amplitudes) != 3 or len(means) != 3 or amplitudes[0] != 0 or not 0 < amplitudes[1] < amplitudes[2]:
        raise FitError("the rectifier needs the mean outputs at zero, a low and a high amplitude")
    if not all(numpy.isfinite(means)):
        raise FitError("a mean output is not finite")
    offset = means[0]
    low, high = means[1] - offset, means[2] - offset
    if not 0 < low < high:
        raise FitError(f"the mean output does not grow with the input ({means})")
    ratio = low / high
    least = amplitudes[1] * 1e-3

    def ratio_at(smoothing):
        return rectified_mean(amplitudes[1], smoothing) / rectified_mean(amplitudes[2], smoothing)

    if ratio >= ratio_at(least):
        smoothing = least
    else:
        bottom, top = numpy.log(least), numpy.log(amplitudes[2] * 100)
        if ratio <= ratio_at(numpy.exp(top)):
            raise FitError(f"the low amplitude gives too little output ({ratio:.3f} of the high one) for any smoothing")
        for _ in range(60):
            middle = (bottom + top) / 2
            if ratio_at(numpy.exp(middle)) > ratio:
                bottom = middle
            else:
                top = middle
        smoothing = float(numpy.exp((bottom + top) / 2))
    return high / rectified_mean(amplitudes[2], smoothing), float(offset), smoothing


def pair_limit(temp):
    """Input scale 2 n UT of a weak-inversion pair's tanh at temp in C."""
    return 2 * SLOPE_FACTOR * BOLTZMANN_OVER_CHARGE * (temp + 273.15)
