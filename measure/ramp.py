"""Detection threshold from a slowly ramped carrier."""
import numpy

from .biquad import MeasureError
from .pulses import edges


def first_rise(time, data, level, start):
    """Time of the first rising edge of data after start; nan when data is already high at start or never rises."""
    time = numpy.asarray(time, dtype=float)
    data = numpy.asarray(data, dtype=float)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start * 1e6:.1f} us lies outside the waveform")
    rising, _, _ = edges(time, data, level)
    if float(numpy.interp(start, time, data)) > level:
        return float("nan")
    later = [moment for moment in rising if moment > start]
    return later[0] if later else float("nan")


def carrier_amplitude(time, voltage, moment, frequency, periods=3):
    """Peak amplitude of a carrier at moment, from a least-squares fit over the periods that end there.

    The fit holds an offset and in-phase and quadrature parts that each change linearly with time, so a ramped
    amplitude is read at the moment itself rather than at the middle of the window.
    """
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasureError("time and voltage must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(voltage)):
        raise MeasureError("waveform is not finite")
    begin = moment - periods / frequency
    inside = (time >= begin) & (time <= moment)
    if begin < time[0] or moment > time[-1] or numpy.count_nonzero(inside) < 20 * periods:
        raise MeasureError(f"too few samples in the {periods} periods before {moment * 1e6:.1f} us")
    offset = time[inside] - moment
    phase = 2 * numpy.pi * frequency * time[inside]
    columns = [numpy.ones_like(offset), offset, numpy.sin(phase), offset * numpy.sin(phase), numpy.cos(phase),
               offset * numpy.cos(phase)]
    fit, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), voltage[inside], rcond=None)
    return float(numpy.hypot(fit[2], fit[4]))


def toggles(time, data, level, begin, end):
    """Edges of data between begin and end."""
    rising, falling, _ = edges(time, data, level)
    return sum(begin <= moment <= end for moment in rising + falling)
