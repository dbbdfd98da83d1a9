"""Wake time of a power-down release with the carrier present, judged against the same part's idle release."""
from dataclasses import dataclass

import numpy

from .biquad import MeasureError
from .pulses import edges


@dataclass
class Wake:
    time: float
    hold: float
    carrier_glitches: int
    idle_edges: int

    @property
    def valid(self):
        return bool(numpy.isfinite(self.time)) and self.idle_edges == 0


def _level_at(time, data, moment):
    return float(numpy.interp(moment, time, data))


def wake(carrier, idle, level, release, bit, carrier_end, idle_release=None):
    """The first rising edge after release from which data stays high for one bit while the carrier is present.

    carrier and idle are (time, data) pairs of the two releases. The hold is one bit, or up to carrier_end or the
    end of the run where that comes sooner. Shorter pulses before the wake edge are counted as carrier glitches.
    Every edge of the idle release after release counts, and data already high at release counts as one edge in
    either run. The idle run may be released at its own idle_release. time is nan when no edge holds.
    """
    idle_release = release if idle_release is None else idle_release
    carrier_time, carrier_data = (numpy.asarray(part, dtype=float) for part in carrier)
    idle_time, idle_data = (numpy.asarray(part, dtype=float) for part in idle)
    for name, time, moment in (("carrier", carrier_time, release), ("idle", idle_time, idle_release)):
        if len(time) < 2 or not time[0] <= moment < time[-1]:
            raise MeasureError(f"the {name} run does not span the release at {moment * 1e6:.1f} us")
    if not bit > 0 or not carrier_end > release:
        raise MeasureError("the bit time and the carrier window must be positive")

    rising, falling, _ = edges(idle_time, idle_data, level)
    idle_edges = sum(moment > idle_release for moment in rising + falling)
    idle_edges += int(_level_at(idle_time, idle_data, idle_release) > level)

    rising, falling, _ = edges(carrier_time, carrier_data, level)
    end = min(carrier_end, float(carrier_time[-1]))
    if _level_at(carrier_time, carrier_data, release) > level:
        return Wake(float("nan"), 0.0, 1, idle_edges)
    glitches = 0
    for rise in (moment for moment in rising if release < moment < end):
        hold = min(bit, end - rise)
        fall = next((moment for moment in falling if moment > rise), None)
        if fall is None or fall >= rise + hold:
            return Wake(rise, hold, glitches, idle_edges)
        glitches += 1
    return Wake(float("nan"), 0.0, glitches, idle_edges)


def park(time, data, level, start, end):
    """Delay from start until data falls below level for the last time before end; nan if data is high at end."""
    time, data = numpy.asarray(time, dtype=float), numpy.asarray(data, dtype=float)
    if len(time) < 2 or not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the run does not span the power-down from {start * 1e6:.1f} to {end * 1e6:.1f} us")
    _, falling, _ = edges(time, data, level)
    if _level_at(time, data, end) > level:
        return float("nan")
    falls = [moment for moment in falling if start < moment <= end]
    return max(falls) - start if falls else 0.0
