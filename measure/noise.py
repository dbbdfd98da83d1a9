"""Seeded noise waveforms shaped to a spectral density from .noise."""
import numpy


class NoiseError(ValueError):
    pass


def _spectrum(frequency, density):
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays of 2 points or more")
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(density)):
        raise NoiseError("the spectrum holds a value that is not finite")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if numpy.any(density <= 0):
        raise NoiseError("the spectrum holds a density that is not positive")
    return frequency, density


def density_at(frequency, density, where):
    """One-sided density at the frequencies where, interpolated in log-log, and zero outside the sweep."""
    frequency, density = _spectrum(frequency, density)
    where = numpy.asarray(where, dtype=float)
    inside = (where >= frequency[0]) & (where <= frequency[-1])
    found = numpy.zeros_like(where)
    found[inside] = numpy.exp(numpy.interp(numpy.log(where[inside]), numpy.log(frequency), numpy.log(density)))
    return found


def shaped(frequency, density, step, count, seed):
    """count samples at step seconds of gaussian noise whose one-sided density in V^2/Hz follows density."""
    if count < 16 or not step > 0:
        raise NoiseError("the waveform needs 16 samples or more at a positive step")
    bins = numpy.fft.rfftfreq(count, step)
    target = density_at(frequency, density, bins)
    generator = numpy.random.default_rng(seed)
    white = generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins))
    # a one-sided density S gives |X_k|^2 = S N / (2 step) on average for the unnormalised transform
    spectrum = white * numpy.sqrt(target * count / (2 * step) / 2)
    spectrum[0] = 0
    return numpy.fft.irfft(spectrum, count)


def band_ratio(samples, step, frequency, density, low, high):
    """Mean periodogram of samples over the band low to high, over the mean of density there."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or not numpy.all(numpy.isfinite(samples)):
        raise NoiseError("the samples must be a finite one-dimensional array of 16 or more")
    bins = numpy.fft.rfftfreq(len(samples), step)
    periodogram = 2 * step / len(samples) * abs(numpy.fft.rfft(samples)) ** 2
    inside = (bins >= low) & (bins <= high)
    if numpy.count_nonzero(inside) < 10:
        raise NoiseError("fewer than 10 frequency bins lie in the band")
    target = density_at(frequency, density, bins[inside])
    if numpy.any(target <= 0):
        raise NoiseError("the band reaches outside the spectrum")
    return float(numpy.mean(periodogram[inside]) / numpy.mean(target))


def contributions(text):
    """{name: integrated noise} from ngspice's print of the noise summary plot; a garbled value reads as nan."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith(("onoise_total", "inoise_total")):
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                found[words[0]] = float("nan")
    return found
