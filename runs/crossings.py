#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the specification's ranges and records the results."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "crossings.md"

CONFIG = ROOT / "runs" / "crossings.toml"

# name: (corner of runs/crossings.toml, process, res and cap, temperature, supply)
CROSSINGS = {
    "slow, cold, 3.6 V": ("slow_cold_3v6", "ss", "wcs", -40, 3.6),
    "fast, hot, 2.7 V": ("fast_hot_2v7", "ff", "bcs", 125, 2.7),
    "ss with bcs passives": ("ss_bcs_passives", "ss", "bcs", -40, 2.7),
    "ff with wcs passives": ("ff_wcs_passives", "ff", "wcs", 125, 3.6),
}
BENCHES = {"startup": "bias", "stability": "vcm follower and rectifier loops", "bandpass": "filter core",
           "wake": "rectifier, slicer, pdnet"}
ROW = re.compile(r"(?m)^row (\w+), ([^:]+): (.*)$")


def run(crossing, bench):
    corner = CROSSINGS[crossing][0]
    folder = ROOT / "build" / "crossings" / f"{bench}_{corner}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = ROW.findall(done.stdout)
    netlist = re.findall(r"(?m)^Not a sign-off\. (.*?); runs in", done.stdout)
    return crossing, bench, done.returncode, rows, netlist[-1] if netlist else "", done.stdout.strip().splitlines()[:1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(corner for corner, *_ in CROSSINGS.values()),
                        help="this crossing alone; the record is left as it is")
    parser.add_argument("--bench", choices=sorted(BENCHES), help="this bench alone; the record is left as it is")
    arguments = parser.parse_args()
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES
            if arguments.corner in (None, CROSSINGS[crossing][0]) and arguments.bench in (None, bench)]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    lines = ["| crossing | bench | block | result | rows |", "|---|---|---|---|---|"]
    failures = 0
    for crossing, bench, code, rows, netlist, first in results:
        if rows and any(not status.startswith("met") for _, status, _ in rows):
            result = "missed"
        elif code or not rows:
            result = f"did not run ({'; '.join(first) or 'no row judged'})"
        else:
            result = "met"
        failures += result != "met"
        shown = "; ".join(f"{name} {status}: {value}" for name, status, value in rows)
        lines.append(f"| {crossing} | {bench} | {BENCHES[bench]} | {result} | {shown.replace('|', '/')} |")
    netlists = sorted({netlist for *_, netlist, _ in results if netlist})
    if arguments.corner or arguments.bench:
        print("\n".join(lines))
        sys.exit(1 if failures else 0)
    RECORD.parent.mkdir(exist_ok=True)
    corners = "\n".join(f"| {name} | {corner} | {process} | {passive} | {temp} | {vdd} |"
                        for name, (corner, process, passive, temp, vdd) in CROSSINGS.items())
    RECORD.write_text("# Crossings\n\nWritten by `make crossings` (runs/crossings.py), which runs "
                      "`signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair, in the nominal "
                      "sample. signoff gave: " + "; ".join(netlists or ["no netlist note"]) + ". Rows with their own supplies "
                      "(the bandpass rows at 2.7 V and 3.6 V) run at those supplies.\n\n"
                      "| crossing | corner | MOS | rppd and cmim | temperature (C) | VDD (V) |\n|---|---|---|---|---|---|\n"
                      + corners + "\n\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
