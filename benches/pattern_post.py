#!/usr/bin/env python3
"""Decodes the pattern bench's slicer output against the sent bits."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses, waveform  # noqa: E402

PATTERN = "10110010"
START = 150e-6
BIT = 125e-6
END = 1.27e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waveform.load(folder, "pattern.txt", 1, END)
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    errors, width, latency = pulses.decode(data[:, 0], data[:, 1], level, PATTERN, START, BIT)
    print(f"bit_errors = {errors}")
    print(f"width_error_pct = {width:.2f}")
    if numpy.isfinite(latency):
        print(f"latency_us = {latency * 1e6:.2f}")


if __name__ == "__main__":
    main()
