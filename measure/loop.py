"""Loop gain from a double injection at one break, and its phase margin.

The break lies between the driving side a and the driven side b of the loop. The voltage run puts a series source
between them and reads v(a) and v(b); the current run drives a current into the joined node and reads the part that
flows into each side.

    Tv = -v(a) / v(b)          Ti = i(a) / i(b)          T = (Tv Ti - 1) / (Tv + Ti + 2)

(R. D. Middlebrook, Measurement of loop gain in feedback systems.)
"""
import numpy


class LoopError(ValueError):
    pass


def _complex(name, values, length=None):
    values = numpy.asarray(values, dtype=complex)
    if values.ndim != 1 or len(values) < 5:
        raise LoopError(f"{name} must be a one-dimensional array of 5 points or more")
    if length is not None and len(values) != length:
        raise LoopError(f"{name} has {len(values)} points, not {length}")
    if not numpy.all(numpy.isfinite(values)):
        raise LoopError(f"{name} holds a value that is not finite")
    return values


def double_injection(va, vb, ia, ib):
    """T from the voltage run's v(a), v(b) and the current run's currents into sides a and b."""
    va = _complex("v(a)", va)
    vb, ia, ib = (_complex(name, values, len(va)) for name, values in (("v(b)", vb), ("i(a)", ia), ("i(b)", ib)))
    if numpy.any(vb == 0) or numpy.any(ib == 0):
        raise LoopError("v(b) or i(b) is zero, so the break carries no injected signal")
    tv = -va / vb
    ti = ia / ib
    below = tv + ti + 2
    if numpy.any(below == 0):
        raise LoopError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / below


def margins(frequency, gain):
    """[(frequency, phase margin in degrees)] at every 0 dB crossing of the loop gain, the phase unwrapped from the
    lowest frequency, where a negative feedback loop has T near its positive dc value."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = _complex("loop gain", gain, len(frequency))
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies must be positive and rising")
    if numpy.any(gain == 0):
        raise LoopError("the loop gain is zero at some frequency")
    level = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    # the unwrapped phase starts within half a turn of zero
    phase -= 360 * numpy.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop gain's phase is {phase[0]:.0f} degrees at the lowest frequency, so its feedback is "
                        "not negative there")
    found = []
    for index in range(len(level) - 1):
        low, high = level[index], level[index + 1]
        if (low >= 0) != (high >= 0):
            share = low / (low - high)
            at = numpy.exp(numpy.log(frequency[index]) + share * numpy.log(frequency[index + 1] / frequency[index]))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((float(at), float(180 + angle)))
    return found


def phase_margin(frequency, gain):
    """(smallest phase margin in degrees, its 0 dB frequency) over every crossing; a loop gain that never crosses
    0 dB has no margin to give."""
    found = margins(frequency, gain)
    if not found:
        raise LoopError("the loop gain never crosses 0 dB in the sweep")
    if abs(20 * numpy.log10(abs(numpy.asarray(gain)[0]))) < 6:
        raise LoopError("the loop gain is within 6 dB of unity at the lowest frequency")
    at, margin = min(found, key=lambda item: item[1])
    return margin, at


def at_frequency(frequency, values, target):
    """values at target, interpolated in log frequency and log magnitude."""
    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.abs(_complex("values", values, len(frequency)))
    if not frequency[0] <= target <= frequency[-1]:
        raise LoopError(f"{target:g} Hz lies outside the sweep")
    if numpy.any(values <= 0):
        raise LoopError("a magnitude is zero")
    return float(numpy.exp(numpy.interp(numpy.log(target), numpy.log(frequency), numpy.log(values))))
