"""Detection threshold from a slowly ramped carrier."""
import numpy

from .pulses import edges


def trip_amplitude(time, data, level, ramp_start, ramp_stop, amplitude_start, amplitude_stop):
    """Carrier amplitude at the first rising edge of data inside the ramp; nan when data never rises there."""
    if not ramp_stop > ramp_start:
        raise ValueError("the ramp must end after it starts")
    rising, _, high_at_start = edges(time, data, level)
    inside = [moment for moment in rising if ramp_start <= moment <= ramp_stop]
    if high_at_start or not inside:
        return float("nan")
    share = (inside[0] - ramp_start) / (ramp_stop - ramp_start)
    return amplitude_start + share * (amplitude_stop - amplitude_start)


def toggles(time, data, level, begin, end):
    """Edges of data between begin and end."""
    rising, falling, _ = edges(time, data, level)
    return sum(begin <= moment <= end for moment in rising + falling)
