#!/usr/bin/env python3
"""Decodes the bursts bench's slicer output and the fall of data after each burst."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses, waveform  # noqa: E402
from measure.biquad import MeasureError  # noqa: E402

PATTERN = "10110010" "11111111" "00000000"
START = 150e-6
BIT = 125e-6
# the transient ends at 3.3 ms, which leaves the last bit's centre room for a latency up to 112 us
END = 3.29e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waveform.load(folder, "bursts.txt", 1, END)
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    try:
        errors, width, latency = pulses.decode(data[:, 0], data[:, 1], level, PATTERN, START, BIT)
        _, falling, _ = pulses.edges(data[:, 0], data[:, 1], level)
    except MeasureError as error:
        sys.exit(f"bursts.txt: {error}")
    print(f"bit_errors = {errors}")
    print(f"width_error_pct = {width:.2f}")
    if numpy.isfinite(latency):
        print(f"latency_us = {latency * 1e6:.2f}")
    delays = []
    for begin, stop in pulses.expected_pulses(PATTERN, START, BIT):
        later = [moment for moment in falling if moment > stop - BIT / 2]
        delays.append(later[0] - stop if later else float("inf"))
    print(f"fall_delay_us = {max(delays) * 1e6:.2f}")


if __name__ == "__main__":
    main()
