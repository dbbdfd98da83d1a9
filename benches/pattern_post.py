#!/usr/bin/env python3
"""Decodes the pattern bench's slicer output against the sent bits."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pulses  # noqa: E402

PATTERN = "10110010" "11111111" "00000000"
START = 150e-6
BIT = 125e-6
END = 3.19e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "pattern.txt"
    if not path.exists():
        sys.exit("pattern.txt was not written, so the transient did not run")
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        sys.exit("pattern.txt holds no waveform")
    if data[-1, 0] < END:
        sys.exit(f"pattern.txt ends at {data[-1, 0] * 1e6:.1f} us, before {END * 1e6:.0f} us")
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    errors, width, latency = pulses.decode(data[:, 0], data[:, 1], level, PATTERN, START, BIT)
    print(f"bit_errors = {errors}")
    print(f"width_error_pct = {width:.2f}")
    if numpy.isfinite(latency):
        print(f"latency_us = {latency * 1e6:.2f}")


if __name__ == "__main__":
    main()
