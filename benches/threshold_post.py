#!/usr/bin/env python3
"""Coil-referred threshold and idle toggles from the threshold bench."""
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses, ramp, waveform  # noqa: E402
from measure.biquad import MeasureError  # noqa: E402

CARRIER = 125e3
CARRIER_ON = 190e-6
IDLE_LEAST = 100e-6
# delay of a ramped envelope after the filter's own 2Q/w0: envelope node (10 us) and comparator (1 us)
SLICER_DELAY = 11e-6
HOT = 125.0


def printed(log, name):
    """Last value the deck printed under name, or None."""
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    return float(found[-1]) if found else None


def measure(folder, name, prefix, centre, quality, logic, supply):
    """Figures of one run of the ramp, each name after prefix."""
    centre *= 1e3
    detuning = 1 / numpy.hypot(1, quality * (CARRIER / centre - centre / CARRIER))
    delay = quality / (numpy.pi * centre) + SLICER_DELAY

    data = waveform.load(folder, name, 4)
    time, output, blank, coil = data[:, 0], data[:, 1], data[:, 3], data[:, 5] - data[:, 7]
    if time[-1] < CARRIER_ON:
        sys.exit(f"{name} ends at {time[-1] * 1e6:.1f} us, before the carrier starts")
    try:
        _, blank_falls, _ = pulses.edges(time, blank, supply / 2)
        if not blank_falls or CARRIER_ON - blank_falls[0] < IDLE_LEAST:
            sys.exit(f"{name}: blank ends less than 100 us before the carrier starts, so the idle segment is short")
        print(f"{prefix}blank_end_us = {blank_falls[0] * 1e6:.2f}")
        print(f"{prefix}idle_toggles = {ramp.toggles(time, output, logic / 2, blank_falls[0], CARRIER_ON)}")

        trip = ramp.first_rise(time, output, logic / 2, CARRIER_ON)
        if not numpy.isfinite(trip):
            print(f"{prefix}coil_mv = 1000")
            return
        at_edge = ramp.carrier_amplitude(time, coil, trip, CARRIER)
        amplitude = ramp.carrier_amplitude(time, coil, trip - delay, CARRIER)
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
    print(f"{prefix}trip_us = {trip * 1e6:.2f}")
    print(f"{prefix}coil_edge_mv = {at_edge * 1e3:.3f}")
    print(f"{prefix}coil_mv = {amplitude * 1e3:.3f}")
    print(f"{prefix}detuning = {detuning:.4f}")
    print(f"{prefix}coil_peak_mv = {amplitude * detuning * 1e3:.3f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic, supply = float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    centre, quality = printed(log, "trim_f0_khz"), printed(log, "trim_q")
    if centre is None or quality is None or not centre > 0 or not quality > 0:
        sys.exit("the trim search printed no f0 and Q, so the filter delay and detuning are unknown")
    measure(folder, "threshold.txt", "", centre, quality, logic, supply)

    # the deck repeats the ramp at 125 C for corners below 100 C, and a hot corner's own run stands for it
    if float(os.environ["SIGNOFF_TEMP"]) < 100:
        hot = printed(log, "hot_temperature")
        if hot is None or abs(hot - HOT) > 0.5:
            sys.exit(f"the second run printed {hot} C, not {HOT:g} C")
        measure(folder, "threshold_hot.txt", "hot_", centre, quality, logic, supply)
    else:
        measure(folder, "threshold.txt", "hot_", centre, quality, logic, supply)


if __name__ == "__main__":
    main()
