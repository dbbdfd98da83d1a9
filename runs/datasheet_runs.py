#!/usr/bin/env python3
"""Runs the datasheet's recorded runs through signoff sim, and writes runs/datasheet_runs.md and runs/pattern_trace.csv."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))
import f0_drift  # noqa: E402

CONFIG = "runs/datasheet.toml"
OUT = ROOT / "build" / "runs"
WORKERS = 2
CYCLE = 8e-6
END = 1.275e-3


def simulate(bench, corner):
    out = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    return done.returncode


def run_folder(bench, corner):
    folder = OUT / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"{bench} at {corner} left no run folder in {folder.parent}")
    return folder


def printed(folder, name):
    found = []
    for log in ("command.log", "run.log"):
        if (folder / log).exists():
            found += re.findall(rf"(?m)^{name} = (-?[0-9.eE+-]+)\s*$", (folder / log).read_text(errors="replace"))
    return [float(value) for value in found]


def drift_rows(corner):
    folder = run_folder("f0_drift", corner)
    code = printed(folder, "trim_code")
    if not code:
        raise SystemExit(f"f0_drift at {corner} printed no trim code")
    rows = []
    for temp, vdd in f0_drift.points():
        label = f0_drift.label(temp, vdd)
        f0, quality = printed(folder, f"f0_{label}_khz"), printed(folder, f"q_{label}")
        if not f0 or not quality:
            raise SystemExit(f"f0_drift at {corner} printed no f0 at {temp} C and {vdd} V")
        point = folder / f"point_{temp:g}C_{vdd:g}V"
        start = "power-up transient" if (point / "power_up.raw").exists() else "supply sweep"
        rows.append((corner, int(code[-1]), temp, vdd, f0[-1], quality[-1], start))
    return rows


def trace(corner):
    """Coil peaks, envelope and ith over each carrier cycle of the pattern trace, in mV."""
    folder = run_folder("pattern_trace", corner)
    path = folder / "pattern_trace.txt"
    if not path.exists():
        raise SystemExit(f"{path} was not written")
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8 or data[-1, 0] < END - 1e-6:
        raise SystemExit(f"{path} holds no complete trace")
    time = data[:, 0]
    rows = []
    for start in numpy.arange(0, END - CYCLE / 2, CYCLE):
        inside = (time >= start) & (time < start + CYCLE)
        coil, env, ith = data[inside, 1], data[inside, 3], data[inside, 5]
        rows.append((1e6 * (start + CYCLE / 2), 1e3 * coil.min(), 1e3 * coil.max(), 1e3 * env.mean(), 1e3 * ith.mean()))
    figures = {name: printed(folder, name) for name in ("trim_code", "trim_f0_khz", "trim_coil_gain")}
    return rows, figures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "ip", "benches", "runs/f0_drift.py", "runs/pattern_trace.sp"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with local changes to the netlists or benches" if changed else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=["tt", "slow", "fast"],
                        help="process corners of the f0 sweep")
    parser.add_argument("--recorded", action="store_true", help="write the records from the runs already in build/runs")
    arguments = parser.parse_args()

    jobs = [("f0_drift", corner) for corner in arguments.corners] + [("pattern_trace", "tt")]
    if not arguments.recorded:
        OUT.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            codes = list(pool.map(lambda job: simulate(*job), jobs))
        failed = [f"{bench} at {corner}" for (bench, corner), code in zip(jobs, codes) if code]
        if failed:
            raise SystemExit(f"signoff sim failed for {', '.join(failed)}; see {OUT}")

    source = commit()
    rows = [row for corner in arguments.corners for row in drift_rows(corner)]
    samples, figures = trace("tt")

    lines = [f"# written by runs/datasheet_runs.py from `signoff sim {CONFIG} pattern_trace --corner tt` on the "
             f"netlists of commit {source}",
             "time_us,coil_low_mv,coil_high_mv,env_mv,ith_mv"]
    lines += [",".join(f"{value:.4f}" for value in row) for row in samples]
    (ROOT / "runs" / "pattern_trace.csv").write_text("\n".join(lines) + "\n")

    f0 = [row[4] for row in rows]
    inside = all(115 <= value <= 135 for value in f0)
    text = [
        "<!-- written by runs/datasheet_runs.py; rerun it to renew this record -->",
        "# Recorded runs for the datasheet",
        "",
        f"Made by `python3 runs/datasheet_runs.py --corners {' '.join(arguments.corners)}`, which runs "
        f"`signoff sim {CONFIG} f0_drift --corner CORNER` for each corner and `signoff sim {CONFIG} pattern_trace "
        f"--corner tt`, one thread each, on the netlists of commit {source}. The filter core is simulated as "
        "extracted and the other blocks as schematics.",
        "",
        "## f0 after trim over temperature and supply",
        "",
        "runs/f0_drift.py searches the trim code on the whole receiver at 27 C and 3.3 V, as the bandpass bench does, "
        "and then measures the band-pass response of the filter with its bias at each temperature and supply with "
        "that code held. The MOS, rppd and cmim corners are those of the corner named, and only temperature and "
        "supply change. Where the supply sweep of the bandpass bench gives no operating point, the nodes of the "
        "ac analysis come from the end of an 80 us power-up transient, as in the bandpass bench.",
        "",
        "| process | code | temperature (C) | VDD (V) | f0 (kHz) | Q | operating point from |",
        "|---|---|---|---|---|---|---|",
        *(f"| {p} | {c} | {t:g} | {v:g} | {f:.3f} | {q:.3f} | {o} |" for p, c, t, v, f, q, o in rows),
        "",
        f"f0 lies between {min(f0):.1f} and {max(f0):.1f} kHz at every point, "
        + ("inside the specification's 115 to 135 kHz." if inside else "outside the specification's 115 to 135 kHz."),
        "",
        "## Pattern trace",
        "",
        "runs/pattern_trace.sp is the pattern bench's deck (10110010 at 8 kbit/s from 10 mV peak at the coil, one bit "
        "after the word) with the coil voltage, the envelope node and ith written as well. runs/pattern_trace.csv "
        "keeps the coil's lowest and highest value and the mean of the envelope and ith over each 8 us carrier cycle.",
        "",
        "| figure | tt |",
        "|---|---|",
        *(f"| {name} | {values[-1]:g} |" if values else f"| {name} | not printed |" for name, values in figures.items()),
        "",
    ]
    (ROOT / "runs" / "datasheet_runs.md").write_text("\n".join(text))
    print("\n".join(text))


if __name__ == "__main__":
    main()
