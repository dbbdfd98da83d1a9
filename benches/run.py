#!/usr/bin/env python3
"""Runs one bench at one set of conditions by hand, with the models and cards that signoff would give it."""
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import header

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hoist_wake.toml"
CELLS = ["filter_core", "dvcccta", "vcmbuf", "rectifier", "slicer", "levelshift"]
DECKS = {"pattern": "pattern_post.py", "threshold": "threshold_post.py", "wake": "wake_post.py",
         "supply": None, "startup": None, "gmr": None}
COMMANDS = {"bandpass": "bandpass.py", "stability": "stability.py"}


def options(config=CONFIG):
    """The .options card of sign-off's [spice] options, so that a hand run solves as sign-off does."""
    with open(config, "rb") as file:
        setting = tomllib.load(file).get("spice", {}).get("options", "")
    if not isinstance(setting, str) or not setting.strip():
        raise SystemExit(f"{config.name} gives no [spice] options")
    return f".options {setting.strip()}\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted([*DECKS, *COMMANDS]))
    parser.add_argument("--corner", default="tt", choices=sorted(header.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--res", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--cap", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()

    conditions = dict(header.CORNERS[arguments.corner])
    conditions.update({key: value for key, value in (("temp", arguments.temp), ("vdd", arguments.vdd)) if value is not None})
    name = f"{arguments.bench}_{arguments.corner}_{conditions['temp']:g}C_{conditions['vdd']:g}V"
    folder = Path(arguments.folder or ROOT / "build" / "sim" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header.header(arguments.corner, arguments.temp, arguments.vdd, arguments.seed,
                                                                process=arguments.process, res=arguments.res, cap=arguments.cap)
                                         + options())
    (folder / ".spiceinit").write_text(header.spiceinit())
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(conditions["vdd"]),
                                "SIGNOFF_VDDD": str(conditions["vddd"]), "SIGNOFF_TEMP": str(conditions["temp"]),
                                "SIGNOFF_CORNER": arguments.corner, "SPICE_USERINIT_DIR": str(folder)}

    if arguments.bench in COMMANDS:
        cells = [ROOT / "ip" / f"{cell}.spice" for cell in CELLS if (ROOT / "ip" / f"{cell}.spice").exists()]
        (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
        environment |= {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
        done = subprocess.run([sys.executable, ROOT / "benches" / COMMANDS[arguments.bench]], cwd=ROOT, env=environment)
        sys.exit(done.returncode)

    deck = ROOT / "benches" / f"{arguments.bench}.sp"
    (folder / "wrapper.sp").write_text(f"* {name}\n.include header.spice\n.include {deck}\n.end\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "wrapper.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    print("\n".join(line for line in text.splitlines() if " = " in line and not line.startswith((" ", "\t"))))
    if done.returncode:
        sys.exit(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    if DECKS[arguments.bench]:
        done = subprocess.run([sys.executable, ROOT / "benches" / DECKS[arguments.bench]], cwd=ROOT, env=environment)
        sys.exit(done.returncode)


if __name__ == "__main__":
    main()
