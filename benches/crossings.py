#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the specification's ranges and records the results."""
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "crossings.md"

# name: (base corner, process, res and cap, temperature, supply)
CROSSINGS = {
    "slow, cold, 3.6 V": ("slow", "ss", "wcs", -40, 3.6),
    "fast, hot, 2.7 V": ("fast", "ff", "bcs", 125, 2.7),
    "ss with bcs passives": ("slow", "ss", "bcs", -40, 2.7),
    "ff with wcs passives": ("fast", "ff", "wcs", 125, 3.6),
}
BENCHES = {"startup": "bias", "stability": "vcm follower", "bandpass": "filter core", "wake": "rectifier, slicer, pdnet"}


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "hoist_wake.limits.toml").read_text())["spec"]
    return {row["figure"]: row for row in rows if not row.get("stretch")}


def judge(bench, figures, rows):
    """Rows of this bench that the figures miss, and whether any row had a figure."""
    missed, judged = [], False
    for figure, row in rows.items():
        name, value = figure.split(".", 1)
        if name != bench or value not in figures:
            continue
        judged = True
        for number in figures[value]:
            if "min" in row and number < row["min"] or "max" in row and number > row["max"]:
                missed.append(f"{row['name']} {number:g}")
    return missed, judged


def run(crossing, bench):
    corner, process, passive, temp, vdd = CROSSINGS[crossing]
    folder = ROOT / "build" / "crossings" / f"{bench}_{process}_{passive}_{temp:g}C_{vdd:g}V"
    command = [sys.executable, str(ROOT / "benches" / "run.py"), bench, "--corner", corner, "--process", process,
               "--res", passive, "--cap", passive, "--temp", str(temp), "--vdd", str(vdd), "--folder", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            pass
    return crossing, bench, done.returncode, figures, done.stderr.strip().splitlines()[-1:] if done.returncode else []


def main():
    rows = limits()
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    lines = ["| crossing | bench | block | result | figures |", "|---|---|---|---|---|"]
    failures = 0
    for crossing, bench, code, figures, error in results:
        missed, judged = judge(bench, figures, rows)
        if code or not judged:
            result = f"did not run ({'; '.join(error) or 'no figure of a row'})"
        elif missed:
            result = "missed: " + ", ".join(missed)
        else:
            result = "met"
        failures += result != "met"
        shown = ", ".join(f"{name} {' / '.join(f'{value:g}' for value in values)}" for name, values in sorted(figures.items()))
        lines.append(f"| {crossing} | {bench} | {BENCHES[bench]} | {result} | {shown} |")
    RECORD.parent.mkdir(exist_ok=True)
    corners = "\n".join(f"| {name} | {process} | {passive} | {temp} | {vdd} |" for name, (_, process, passive, temp, vdd) in CROSSINGS.items())
    RECORD.write_text("# Crossings\n\nWritten by `make crossings` (benches/crossings.py) from schematic simulations in ngspice.\n\n"
                      "| crossing | MOS | rppd and cmim | temperature (C) | VDD (V) |\n|---|---|---|---|---|\n" + corners + "\n\n"
                      + "\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
