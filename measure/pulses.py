"""Slicer output against the sent on-off pattern."""
import numpy

from .biquad import MeasureError


def edges(time, voltage, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise MeasureError("time and voltage must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(voltage)) or numpy.any(numpy.diff(time) < 0):
        raise MeasureError("waveform is not finite or its time runs back")
    above = voltage > level
    rising, falling = [], []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(float(moment))
    return rising, falling, bool(above[0])


def expected_pulses(pattern, start, bit_time):
    """(rise, fall) of each run of ones."""
    if not pattern or set(pattern) - {"0", "1"}:
        raise MeasureError(f"pattern {pattern!r} is not a string of 0 and 1")
    pulses, index = [], 0
    while index < len(pattern):
        if pattern[index] == "1":
            end = index
            while end < len(pattern) and pattern[end] == "1":
                end += 1
            pulses.append((start + index * bit_time, start + end * bit_time))
            index = end
        else:
            index += 1
    return pulses


def decode(time, voltage, level, pattern, start, bit_time, window_end=None):
    """Bit errors and the largest pulse-width error in percent.

    The receiver's latency is taken from its first rising edge against the first sent one, and each bit is read
    at the centre of its slot shifted by that latency. A pulse count that differs from the pattern's makes the
    width error 100%.
    """
    rising, falling, high_at_start = edges(time, voltage, level)
    sent = expected_pulses(pattern, start, bit_time)
    end = window_end if window_end is not None else float(numpy.asarray(time)[-1])
    rising = [moment for moment in rising if moment >= start]
    if high_at_start or not rising or not sent:
        return len(pattern), 100.0, float("nan")
    latency = rising[0] - sent[0][0]
    if not 0 <= latency < bit_time:
        return len(pattern), 100.0, latency
    errors = 0
    for index, bit in enumerate(pattern):
        centre = start + (index + 0.5) * bit_time + latency
        if centre > end:
            raise MeasureError("the run ends before the last bit")
        errors += int(float(numpy.interp(centre, time, voltage)) > level) != int(bit)
    falling = [moment for moment in falling if moment > rising[0]]
    received = list(zip(rising, falling))
    received = [pulse for pulse in received if pulse[0] < start + len(pattern) * bit_time + latency + bit_time / 2]
    if len(received) != len(sent):
        return errors, 100.0, latency
    worst = max(abs((fall - rise) - (stop - begin)) / (stop - begin) for (rise, fall), (begin, stop) in zip(received, sent))
    return errors, 100.0 * worst, latency
