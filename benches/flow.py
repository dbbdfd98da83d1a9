#!/usr/bin/env python3
"""Flow bench: the correlator through the stock OpenROAD flow, its violations and worst slacks."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import flow  # noqa: E402
from measure.biquad import MeasureError  # noqa: E402


def fail(reason):
    print("violations = 1000")
    print("setup_slack_ns = -1000")
    print("hold_slack_ns = -1000")
    sys.exit(reason)


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    with open(work.parent / "flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        fail(f"the flow stopped with {done.returncode}; see {work.parent / 'flow.log'}")
    try:
        violations, counts, slacks = flow.figures(work / "logs/ihp-sg13g2/correlator/base")
    except MeasureError as error:
        fail(str(error))
    for name, count in counts.items():
        print(f"{name.replace(' ', '_')} = {count:g}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup']:.3f}")
    print(f"hold_slack_ns = {slacks['hold']:.3f}")


if __name__ == "__main__":
    main()
