#!/usr/bin/env python3
"""Wake time and idle glitches from the wake bench's releases, each run released twice."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses, waveform  # noqa: E402
from measure.biquad import MeasureError  # noqa: E402
from measure.wake import park, wake  # noqa: E402

RELEASE = 58e-6
PARK = 288e-6
RELEASE_AGAIN = 308e-6
BIT = 125e-6
IDLE_RELEASE = 10e-6
IDLE_PARK = 40e-6
IDLE_RELEASE_AGAIN = 60e-6
IDLE_END = 229e-6
CARRIER_END = 537e-6


def window(run, begin, end):
    inside = (run[:, 0] >= begin) & (run[:, 0] <= end)
    return run[inside, 0], run[inside, 1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic, supply = float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VDD"])
    carrier = waveform.load(folder, "wake_carrier.txt", 3, CARRIER_END)
    idle = waveform.load(folder, "wake_idle.txt", 1, IDLE_END)

    time = carrier[:, 0]
    try:
        first = wake(window(carrier, 0, PARK), window(idle, 0, IDLE_PARK), logic / 2, RELEASE, BIT, PARK, IDLE_RELEASE)
        second = wake(window(carrier, (PARK + RELEASE_AGAIN) / 2, CARRIER_END),
                      window(idle, (IDLE_PARK + IDLE_RELEASE_AGAIN) / 2, IDLE_END), logic / 2, RELEASE_AGAIN, BIT,
                      CARRIER_END, IDLE_RELEASE_AGAIN)
        parks = [park(time, carrier[:, 1], logic / 2, PARK, RELEASE_AGAIN),
                 park(idle[:, 0], idle[:, 1], logic / 2, IDLE_PARK, IDLE_RELEASE_AGAIN)]
        run, _, _ = pulses.edges(time, carrier[:, 3], supply / 2)
        _, blank, _ = pulses.edges(time, carrier[:, 5], supply / 2)
    except MeasureError as error:
        sys.exit(f"wake waveforms: {error}")

    for name, found, release in (("first", first, RELEASE), ("second", second, RELEASE_AGAIN)):
        print(f"wake_{name}_us = {(found.time - release) * 1e6:.2f}" if found.valid else f"wake_{name}_us = 1000")
        if found.valid and found.hold < BIT:
            print(f"{name} release: data was held high only to the end of the carrier run, less than one bit")
        print(f"carrier_glitches_{name} = {found.carrier_glitches}")
        print(f"idle_glitches_{name} = {found.idle_edges}")
        risen = [moment for moment in run if release < moment < release + 200e-6]
        ended = [moment for moment in blank if release < moment < release + 200e-6]
        if risen:
            print(f"run_{name}_us = {(risen[0] - release) * 1e6:.2f}")
        if risen and ended:
            print(f"blank_after_run_{name}_us = {(ended[0] - risen[0]) * 1e6:.2f}")
    if all(numpy.isfinite(parks)):
        print(f"park_data_low_us = {max(parks) * 1e6:.2f}")
    else:
        print("park_data_low_us = 1000")

    both = (first, second)
    if all(found.valid for found in both):
        print(f"wake_us = {max(first.time - RELEASE, second.time - RELEASE_AGAIN) * 1e6:.2f}")
    else:
        print("wake_us = 1000")
    print(f"idle_glitches = {max(found.idle_edges for found in both)}")


if __name__ == "__main__":
    main()
