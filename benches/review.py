#!/usr/bin/env python3
"""Runs the design review's recorded runs through signoff sim and writes their figures and verdicts to runs/review.md."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "runs/review.toml"
# runs side by side, one core each
WORKERS = 4
# the threshold bench's lowest sample at tt (signoff sim of this version: sample 2, 3.16 mV at the coil)
LOWEST = 2

# id, bench, corner, extra options, what it shows, figure, test
RUNS = [
    ("R2", "review_vcm", "tt", [], "1 kOhm in series with the VCM follower", "q_change_pct", lambda v: abs(v) < 2),
    ("R2", "review_vcm", "tt", [], "gain from VDD ripple to BP at 125 kHz", "ripple_to_bp", lambda v: v < 0.1),
    ("R3", "review_offset", "tt", ["--schematic"], "data edges after blank, 6 mV on a D2 input, both signs",
     "edges_after_blank", lambda v: v == 0),
    # seeds run from 1, so the samples up to LOWEST hold the threshold bench's lowest sample at tt
    ("R5", "pattern", "tt", ["--samples", str(LOWEST)], f"bit errors, samples 1 to {LOWEST} and nominal", "bit_errors",
     lambda v: v == 0),
    ("R5", "pattern", "tt", ["--samples", str(LOWEST)], f"worst pulse-width error, samples 1 to {LOWEST} and nominal",
     "width_error_pct", lambda v: v <= 40),
    ("F4", "bursts", "tt", [], "bit errors, bursts of one to eight bits of carrier and of silence", "bit_errors",
     lambda v: v == 0),
    ("F4", "bursts", "tt", [], "latest fall of data after the carrier stops (one bit is 125 us)", "fall_delay_us",
     lambda v: v <= 125),
    ("F4", "bursts", "slow", [], "bit errors, bursts at slow", "bit_errors", lambda v: v == 0),
    ("F4", "bursts", "slow", [], "latest fall of data after the carrier stops at slow", "fall_delay_us",
     lambda v: v <= 125),
    ("R7", "review_amplitude", "slow", [], "largest f0 shift from 1 to 20 mV of carrier", "f0_shift_max_pct",
     lambda v: abs(v) <= 3),
]


def figures(folder):
    found = {}
    for log in sorted(folder.rglob("*.log")):
        for name, value in re.findall(r"(?m)^(\w+) = (-?[0-9.eE+-]+)\s*$", log.read_text(errors="replace")):
            found.setdefault(name, []).append(float(value))
    return found


def simulate(key):
    bench, corner, options = key
    out = ROOT / "build" / "review" / f"{bench}_{corner}"
    cores = str(int(options[options.index("--samples") + 1]) + 1) if "--samples" in options else "1"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", cores, *options]
    print(" ".join(command), flush=True)
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{bench}_{corner}.log").write_text(finished.stdout + finished.stderr)
    return finished.returncode, figures(out / "spec" / bench) if (out / "spec" / bench).exists() else {}


def main():
    keys = list(dict.fromkeys((bench, corner, tuple(options)) for _, bench, corner, options, *_ in RUNS))
    (ROOT / "build" / "review").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = dict(zip(keys, pool.map(simulate, keys)))
    rows = []
    for ident, bench, corner, options, what, figure, test in RUNS:
        code, values = done[(bench, corner, tuple(options))]
        measured = values.get(figure, [])
        if code or not measured:
            rows.append((ident, bench, corner, " ".join(options), what, "not measured", "fail"))
            continue
        worst = max(measured, key=abs)
        verdict = "pass" if all(test(value) for value in measured) else "fail"
        rows.append((ident, bench, corner, " ".join(options), what, f"{figure} = {worst:g} (of {len(measured)})", verdict))

    lines = ["Design review runs", "==================", "",
             f"Made by ``python3 benches/review.py``, which runs ``signoff sim {CONFIG}`` for each row. ",
             "The --schematic runs simulate the filter core as schematic, the others as signoff gives it.", "",
             "| Id | Bench | Corner | Options | Run | Figure (worst) | Result |", "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    (ROOT / "runs" / "review.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if any(row[-1] != "pass" for row in rows) else 0)


if __name__ == "__main__":
    main()
