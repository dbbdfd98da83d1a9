#!/usr/bin/env python3
"""Runs the design review's recorded runs through signoff sim and writes their figures and verdicts to runs/review.md."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "runs/review.toml"
# runs side by side
WORKERS = 3
# the threshold bench's lowest sample at each corner, from signoff sim runs of the threshold bench: tt (20 samples)
# and slow (the first 13) with the slicer's reference 3.2% shorter, fast (the first 12) on these netlists. seeds run from 1,
# so the samples up to it hold that part
LOWEST = {"tt": 9, "slow": 9, "fast": 9}


def pattern_rows():
    rows = []
    for corner, sample in LOWEST.items():
        options = ["--samples", str(sample)]
        rows.append(("R5", "pattern", corner, options, f"bit errors, samples 1 to {sample} and nominal", "bit_errors",
                     lambda v: v == 0))
        rows.append(("R5", "pattern", corner, options, f"worst pulse-width error, samples 1 to {sample} and nominal",
                     "width_error_pct", lambda v: v <= 30))
    return rows


def burst_rows():
    rows = []
    for corner in ("slow", "fast"):
        rows.append(("F4", "bursts", corner, [], "bit errors, the word, eight bits of carrier and eight of silence",
                     "bit_errors", lambda v: v == 0))
        rows.append(("F4", "bursts", corner, [], "worst pulse-width error of the word and the burst", "width_error_pct",
                     lambda v: v <= 40))
        rows.append(("F4", "bursts", corner, [], "fall of data after the eight-bit burst (one bit is 125 us)",
                     "fall_delay_us", lambda v: v <= 125))
    return rows


# id, bench, corner, extra options, what it shows, figure, test
RUNS = [
    ("R2", "review_vcm", "tt", [], "1 kOhm in series with the VCM follower", "q_change_pct", lambda v: abs(v) < 2),
    ("R2", "review_vcm", "tt", [], "gain from VDD ripple to BP at 125 kHz", "ripple_to_bp", lambda v: v < 0.1),
    ("R3", "review_offset", "tt", ["--schematic"], "data edges after blank, 6 mV on a D2 input, both signs",
     "edges_after_blank", lambda v: v == 0),
    *pattern_rows(),
    ("R7", "review_amplitude", "slow", [], "largest f0 shift from 1 to 20 mV of carrier", "f0_shift_max_pct",
     lambda v: abs(v) <= 3),
    *burst_rows(),
]


def figures(folder):
    found = {}
    for log in sorted(folder.rglob("*.log")):
        for name, value in re.findall(r"(?m)^(\w+) = (-?[0-9.eE+-]+)\s*$", log.read_text(errors="replace")):
            found.setdefault(name, []).append(float(value))
    return found


def stopped(log):
    """True where signoff sim reports a run that gave no value."""
    return bool(re.search(r"gave no value|not measured|exited with", log))


def recorded(key):
    """The figures of an earlier run in build/review, and 1 where it ran incompletely or not at all."""
    bench, corner, _ = key
    out = ROOT / "build" / "review" / f"{bench}_{corner}"
    log = out.parent / f"{bench}_{corner}.log"
    if not log.exists() or not (out / "spec" / bench).exists():
        return 1, {}
    return int(stopped(log.read_text(errors="replace"))), figures(out / "spec" / bench)


def simulate(key):
    bench, corner, options = key
    out = ROOT / "build" / "review" / f"{bench}_{corner}"
    cores = "3" if "--samples" in options else "1"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", cores, *options]
    print(" ".join(command), flush=True)
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = finished.stdout + finished.stderr
    (out.parent / f"{bench}_{corner}.log").write_text(log)
    code = finished.returncode or int(stopped(log))
    return code, figures(out / "spec" / bench) if (out / "spec" / bench).exists() else {}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", nargs="+", metavar="ID", help="run these ids alone; the record is left as it is")
    parser.add_argument("--corner", help="with --only, this corner alone")
    parser.add_argument("--recorded", action="store_true",
                        help="write the record from the runs already in build/review, without simulating")
    arguments = parser.parse_args()
    selected = [run for run in RUNS if not arguments.only or
                (run[0] in arguments.only and (not arguments.corner or run[2] == arguments.corner))]
    if not selected:
        raise SystemExit("no review run matches")
    keys = list(dict.fromkeys((bench, corner, tuple(options)) for _, bench, corner, options, *_ in selected))
    (ROOT / "build" / "review").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = dict(zip(keys, pool.map(recorded if arguments.recorded else simulate, keys)))
    rows = []
    for ident, bench, corner, options, what, figure, test in selected:
        code, values = done[(bench, corner, tuple(options))]
        measured = values.get(figure, [])
        if not measured:
            rows.append((ident, bench, corner, " ".join(options), what, "not measured", "fail"))
            continue
        worst = max(measured, key=abs)
        verdict = "pass" if all(test(value) for value in measured) and not code else "fail"
        shown = f"{figure} = {worst:g} (of {len(measured)})" + ("; a run gave no value" if code else "")
        rows.append((ident, bench, corner, " ".join(options), what, shown, verdict))

    lines = ["Design review runs", "==================", "",
             (f"Written by ``python3 runs/review.py --recorded`` from the runs of ``make review`` in build/review, "
              f"which ran ``signoff sim {CONFIG}`` for each row. " if arguments.recorded else
              f"Made by ``make review`` (runs/review.py), which runs ``signoff sim {CONFIG}`` for each row. "),
             "The --schematic runs simulate the filter core as schematic, the others as signoff gives it.", "",
             "| Id | Bench | Corner | Options | Run | Figure (worst) | Result |", "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    if not arguments.only:
        (ROOT / "runs" / "review.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if any(row[-1] != "pass" for row in rows) else 0)


if __name__ == "__main__":
    main()
