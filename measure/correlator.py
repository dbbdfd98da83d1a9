"""Cases of the correlator bench, and the wake output judged against them."""
import dataclasses

import numpy

from . import pulses
from .biquad import MeasureError

BIT = 125e-6
CLOCK = BIT / 8
LEAD = 2
TAIL = 3
EDGE = 1e-6
CLEAR_CLOCKS = 3
UNDEFINED = 0.2e-6


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    word: str
    extension: float
    start: float
    clear: float


def found(word, pattern):
    """The bit of word at which pattern first lies whole, with idle bits on both sides, or None."""
    if not pattern or set(pattern + word) - {"0", "1"}:
        raise MeasureError(f"word {word!r} or pattern {pattern!r} is not a string of 0 and 1")
    idle = "0" * len(pattern)
    index = (idle + word + idle).find(pattern)
    return None if index < 0 else index - len(idle)


def plan(pattern, first, widths):
    """Every case, in slots of whole bits from the clock edge first.

    widths maps a name to the time in bits by which every burst of the pattern ends late (wide) or early (narrow).
    The word in slot n starts n clocks and n eighths of a clock after the slot's first bit, so the cases cover
    every group phase and every phase against the clock edge.
    """
    words = [(f"{name} phase {phase}", pattern, extension) for name, extension in widths.items() for phase in range(8)]
    for index in range(len(pattern)):
        flipped = pattern[:index] + "10"[int(pattern[index])] + pattern[index + 1:]
        words.append((f"bit {index} flipped", flipped, 0.0))
    for shift in range(1, len(pattern)):
        words.append((f"rotated by {shift}", pattern[shift:] + pattern[:shift], 0.0))
    words += [("idle", "0" * 2 * len(pattern), 0.0), ("carrier held", "1" * 2 * len(pattern), 0.0)]

    cases, slot = [], first
    for number, (name, word, extension) in enumerate(words):
        phase = number % 8
        start = slot + LEAD * BIT + phase * CLOCK * 9 / 8
        clear = slot + (LEAD + len(word) + TAIL) * BIT
        cases.append(Case(name, word, extension, start, clear))
        slot = clear + BIT
    return cases


def bursts(case):
    """(on, off) of each carrier burst; a wide or narrow burst keeps its start and moves its end."""
    return [(on, off + case.extension * BIT) for on, off in pulses.expected_pulses(case.word, case.start, BIT)
            ] if "1" in case.word else []


def modulation(cases):
    """PWL points of the carrier's envelope, 0 or 1, with edges of EDGE."""
    points = [(0.0, 0.0)]
    for case in cases:
        for on, off in bursts(case):
            points += [(on, 0.0), (on + EDGE, 1.0), (off, 1.0), (off + EDGE, 0.0)]
    return points


def clears(cases):
    """PWL points of clear, high for CLEAR_CLOCKS clocks at each case's end."""
    points = [(0.0, 0.0)]
    for case in cases:
        points += [(case.clear, 0.0), (case.clear + EDGE, 1.0), (case.clear + CLEAR_CLOCKS * CLOCK, 1.0),
                   (case.clear + CLEAR_CLOCKS * CLOCK + EDGE, 0.0)]
    return points


def _level_at(time, voltage, moment, level):
    return float(numpy.interp(moment, time, voltage)) > level


def judge(time, wake, data, level, cases, pattern):
    """Failed checks, each a sentence, and the delay in bits from the pattern at data to wake in each case that
    woke as it must.

    A case whose word holds the pattern must raise wake exactly once, no earlier than the eighth bit of the
    pattern as it reaches data and no later than one bit after the pattern's end, and hold it until clear. Every
    other case must leave wake low. wake must be low as each case starts and once clear has acted, and it must
    not rest between its levels, where the bench puts an unknown.
    """
    time = numpy.asarray(time, dtype=float)
    wake_rises, wake_falls, _ = pulses.edges(time, wake, level)
    data_rises, _, _ = pulses.edges(time, data, level)
    if not cases or time[-1] < cases[-1].clear + (CLEAR_CLOCKS + 2) * CLOCK:
        raise MeasureError("the run ends before the last case is cleared")
    wake = numpy.asarray(wake, dtype=float)
    between = (wake > 0.4 * level) & (wake < 1.6 * level)
    failures, delays = [], []
    for case in cases:
        inside = (time >= case.start - LEAD * BIT) & (time < case.clear + BIT)
        undefined = float(numpy.sum(numpy.diff(time)[between[:-1] & inside[:-1]]))
        if undefined > UNDEFINED:
            failures.append(f"{case.name}: wake between levels for {undefined * 1e6:.2f} us, so it was unknown")
        if _level_at(time, wake, case.start, level):
            failures.append(f"{case.name}: wake high as the case starts")
            continue
        rises = [moment for moment in wake_rises if case.start < moment <= case.clear]
        offset = found(case.word, pattern)
        if offset is None:
            if rises:
                failures.append(f"{case.name}: woke at {rises[0] * 1e6:.1f} us on a word without the pattern")
        elif len(rises) != 1:
            failures.append(f"{case.name}: wake rose {len(rises)} times for one pattern")
        else:
            first_one = case.start + case.word.index("1") * BIT
            first_data = [moment for moment in data_rises if first_one <= moment <= first_one + BIT]
            if not first_data:
                failures.append(f"{case.name}: data never rose for the word's first one")
                continue
            arrival = first_data[0] + (offset - case.word.index("1")) * BIT
            earliest, latest = arrival + (len(pattern) - 1) * BIT, arrival + (len(pattern) + 1) * BIT
            delays.append((rises[0] - arrival) / BIT)
            if not earliest <= rises[0] <= latest:
                failures.append(f"{case.name}: woke at {(rises[0] - arrival) / BIT:.2f} bits after the pattern reached data")
            if any(rises[0] < moment <= case.clear for moment in wake_falls):
                failures.append(f"{case.name}: wake fell before clear")
        if _level_at(time, wake, case.clear + (CLEAR_CLOCKS + 1) * CLOCK, level):
            failures.append(f"{case.name}: wake still high after clear")
    return failures, delays


def width_errors(time, data, level, case):
    """Width of each data pulse of a case against its nominal bits, in percent."""
    rises, falls, _ = pulses.edges(time, data, level)
    nominal = pulses.expected_pulses(case.word, case.start, BIT)
    rises = [moment for moment in rises if case.start <= moment < case.clear]
    falls = [moment for moment in falls if rises and rises[0] < moment <= case.clear]
    if len(rises) != len(nominal) or len(falls) != len(nominal):
        raise MeasureError(f"{case.name}: {len(rises)} data pulses for {len(nominal)} bursts")
    return [100.0 * ((fall - rise) / (stop - begin) - 1.0) for rise, fall, (begin, stop) in zip(rises, falls, nominal)]
