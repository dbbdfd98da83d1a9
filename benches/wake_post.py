#!/usr/bin/env python3
"""Wake time and idle glitches from the wake bench's two releases."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses, waveform  # noqa: E402
from measure.biquad import MeasureError  # noqa: E402
from measure.wake import wake  # noqa: E402

RELEASE = 250e-6
BIT = 125e-6
IDLE_END = 449e-6
CARRIER_END = 479e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic, supply = float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VDD"])
    carrier = waveform.load(folder, "wake_carrier.txt", 3, CARRIER_END)
    idle = waveform.load(folder, "wake_idle.txt", 1, IDLE_END)

    time = carrier[:, 0]
    try:
        found = wake((time, carrier[:, 1]), (idle[:, 0], idle[:, 1]), logic / 2, RELEASE, BIT, CARRIER_END)
        run, _, _ = pulses.edges(time, carrier[:, 3], supply / 2)
        _, blank, _ = pulses.edges(time, carrier[:, 5], supply / 2)
    except MeasureError as error:
        sys.exit(f"wake waveforms: {error}")
    print(f"wake_us = {(found.time - RELEASE) * 1e6:.2f}" if found.valid else "wake_us = 1000")
    if found.valid:
        print(f"wake_hold_us = {found.hold * 1e6:.2f}")
        if found.hold < BIT:
            print("data was held high only to the end of the carrier run, less than one bit")
    print(f"carrier_glitches = {found.carrier_glitches}")
    run = [moment for moment in run if moment > RELEASE]
    blank = [moment for moment in blank if moment > RELEASE]
    if run:
        print(f"run_us = {(run[0] - RELEASE) * 1e6:.2f}")
    if run and blank:
        print(f"blank_after_run_us = {(blank[0] - run[0]) * 1e6:.2f}")

    print(f"idle_glitches = {found.idle_edges}")


if __name__ == "__main__":
    main()
