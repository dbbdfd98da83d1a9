"""Reading a waveform that a bench wrote with wrdata."""
import sys

import numpy


def load(folder, name, columns, end=None):
    """The table in folder/name with at least columns wrdata pairs, reaching end seconds; exits with the reason otherwise."""
    path = folder / name
    if not path.exists():
        sys.exit(f"{name} was not written, so the transient did not run")
    try:
        data = numpy.loadtxt(path)
    except ValueError as error:
        sys.exit(f"{name} cannot be read: {error}")
    if data.ndim != 2 or data.shape[1] < 2 * columns:
        sys.exit(f"{name} holds no waveform")
    if end is not None and data[-1, 0] < end:
        sys.exit(f"{name} ends at {data[-1, 0] * 1e6:.1f} us, before {end * 1e6:.0f} us")
    return data
