#!/usr/bin/env python3
"""Writes the wake bench's two waveform files for each test case, in the layout of ngspice's wrdata."""
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
LOGIC, SUPPLY = 1.2, 3.3


def level(time, pulses, high):
    value = numpy.zeros_like(time)
    for rise, fall in pulses:
        value[(time > rise) & (time < fall)] = high
        value[(time == rise) | (time == fall)] = high / 2
    return value


def write(name, carrier_pulses, idle_pulses):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    time = numpy.arange(0, 481) * 1e-6
    columns = [time, level(time * 1e6, carrier_pulses, LOGIC), time, level(time * 1e6, [(280, 1000)], SUPPLY),
               time, SUPPLY - level(time * 1e6, [(315, 1000)], SUPPLY)]
    numpy.savetxt(folder / "wake_carrier.txt", numpy.column_stack(columns), fmt="%.6e")
    idle = numpy.arange(0, 451) * 1e-6
    numpy.savetxt(folder / "wake_idle.txt", numpy.column_stack([idle, level(idle * 1e6, idle_pulses, LOGIC)]),
                  fmt="%.6e")


write("clean", [(320, 1000)], [])
write("glitch", [(300, 304), (330, 1000)], [])
write("stuck", [(320, 1000)], [(320, 1000)])
(HERE / "garbled").mkdir(exist_ok=True)
(HERE / "garbled" / "wake_carrier.txt").write_text("time data\n0 0 0 0 0 0\nrun stopped: timestep too small\n")
(HERE / "garbled" / "wake_idle.txt").write_text("0 0\n1e-6 0\n")
