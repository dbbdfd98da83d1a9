#!/usr/bin/env python3
"""MOS instances in Magic's extraction of the core, against the budget of the simulated netlist."""
import argparse
import sys
from pathlib import Path

BUDGET = 500
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def count(text):
    """MOS instances in a flat SPICE netlist; continuation lines are joined first."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xXmM" and any(word.lower() in MODELS for word in words[1:]):
            found += 1
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    arguments = parser.parse_args()
    try:
        found = count(arguments.netlist.read_text())
    except OSError as error:
        sys.exit(f"mos_count: FAIL, the extraction can't be read ({error})")
    if found == 0:
        sys.exit(f"mos_count: FAIL, no MOS instance in {arguments.netlist}")
    verdict = "PASS" if found <= BUDGET else "FAIL"
    print(f"mos_count: {verdict}, {found} MOS instances in the extracted core (budget {BUDGET})")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
