#!/usr/bin/env python3
"""Coil-referred threshold and idle toggles from the threshold bench."""
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses, ramp  # noqa: E402

RAMP_START, RAMP_STOP, RAMP_LOW, RAMP_HIGH = 100e-6, 530e-6, 80e-9, 260e-9
IDLE_END = 250e-6


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    if not found:
        sys.exit(f"the deck printed no {name}")
    return float(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic, supply = float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VDD"])
    path = folder / "threshold.txt"
    if not path.exists():
        sys.exit("threshold.txt was not written, so the transient did not run")
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6:
        sys.exit("threshold.txt holds no waveform")
    if data[-1, 0] < RAMP_STOP - 1e-6:
        sys.exit(f"threshold.txt ends at {data[-1, 0] * 1e6:.1f} us, before the ramp ends")
    log = (folder / "run.log").read_text(errors="replace")
    carrier = printed(log, "gain_carrier_us") * 1e-6

    time = data[:, 0]
    trip = ramp.trip_amplitude(time, data[:, 5], logic / 2, RAMP_START, RAMP_STOP, RAMP_LOW, RAMP_HIGH)
    print(f"trip_na = {trip * 1e9:.2f}" if numpy.isfinite(trip) else "trip_na = 1e6")
    print(f"coil_mv = {trip / carrier * 1e3:.3f}" if numpy.isfinite(trip) else "coil_mv = 1000")

    _, blank_falls, _ = pulses.edges(time, data[:, 3], supply / 2)
    if not blank_falls:
        print("idle_toggles = 99")
        return
    print(f"idle_toggles = {ramp.toggles(time, data[:, 1], logic / 2, blank_falls[0], IDLE_END)}")


if __name__ == "__main__":
    main()
