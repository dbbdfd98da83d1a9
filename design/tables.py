#!/usr/bin/env python3
"""gm/ID tables of sg13_hv NMOS and PMOS at 27 C, typical models, from ngspice DC sweeps."""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import header  # noqa: E402

LENGTHS = {"nmos": [0.45, 1.0, 2.0, 3.0, 4.0, 8.0, 10.0, 20.0], "pmos": [0.4, 1.0, 2.0, 3.0, 4.0, 8.0, 10.0, 20.0]}
WIDTH = 10.0
VDS = 0.8
STEP = 0.005
COLUMNS = ("vgs", "id", "gm", "gds", "cgg")


def deck(kind, length):
    sign = 1 if kind == "nmos" else -1
    return f"""* gm/id sweep {kind} l={length}u
.include hdr.spice
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 sg13_hv_{kind} w={WIDTH}u l={length}u ng=1
.control
save v(g) i(vd) @n.xm.nsg13_hv_{kind}[gm] @n.xm.nsg13_hv_{kind}[gds] @n.xm.nsg13_hv_{kind}[cgg]
dc vg 0 {sign * 1.6} {sign * STEP}
wrdata sweep.txt v(g) i(vd) @n.xm.nsg13_hv_{kind}[gm] @n.xm.nsg13_hv_{kind}[gds] @n.xm.nsg13_hv_{kind}[cgg]
.endc
.end
"""


def sweep(kind, length, folder):
    (folder / "deck.sp").write_text(deck(kind, length))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode or "rror" in done.stdout + done.stderr:
        raise SystemExit(f"ngspice failed on {kind} l={length}u:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    raw = numpy.loadtxt(folder / "sweep.txt")
    # wrdata repeats the scale before every vector
    data = raw[:, 1::2]
    vgs, current, gm, gds, cgg = data.T
    return numpy.column_stack([abs(vgs), abs(current), abs(gm), abs(gds), abs(cgg)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", help="folder for the tables")
    arguments = parser.parse_args()
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        (folder / "hdr.spice").write_text(header.header("tt"))
        (folder / ".spiceinit").write_text(header.spiceinit())
        for kind, lengths in LENGTHS.items():
            tables = {f"l{length:g}": sweep(kind, length, folder) for length in lengths}
            numpy.savez(output / f"{kind}.npz", width=WIDTH, vds=VDS, columns=COLUMNS, lengths=lengths, **tables)
            print(f"{kind}: {len(lengths)} lengths, {len(next(iter(tables.values())))} points")


if __name__ == "__main__":
    main()
