#!/usr/bin/env python3
"""Writes the widths of the devices listed in the targets into the hand-written netlists."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy

GRID = 0.01
WIDTH_MIN = 0.3
MARK = "* widths of the devices in design/targets.toml are written by design/size.py"


def current_density(table, gm_id):
    """ID/W in A/um at the given gm/ID, on the strong side of the table's gm/ID peak."""
    current, gm = table[:, 1], table[:, 2]
    ratio = gm / numpy.maximum(current, 1e-30)
    peak = int(numpy.argmax(ratio))
    falling, density = ratio[peak:][::-1], current[peak:][::-1]
    if not falling[0] <= gm_id <= falling[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {falling[0]:.1f} to {falling[-1]:.1f}")
    return float(numpy.interp(gm_id, falling, density))


def size(target, tables):
    """Width and length of one unit: the unit carries id at gm_id."""
    kind, length = target["type"], float(target["l"])
    data = tables[kind]
    key = f"l{length:g}"
    if key not in data:
        raise ValueError(f"{target['name']}: no {kind} table at l={length:g}u")
    density = current_density(data[key], float(target["gm_id"])) / float(data["width"])
    width = max(WIDTH_MIN, float(target["id"]) / density)
    return round(width / GRID) * GRID, length


def place(text, device, width, length):
    """The netlist with the device line's w and l replaced; its comment is kept."""
    pattern = re.compile(rf"(?m)^({re.escape(device)} [^$\n]*?\bw=)[\d.]+u( l=)[\d.]+u")
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{device} stands {len(found)} times with w= and l= in the netlist, not once")
    return pattern.sub(lambda match: f"{match[1]}{width:.2f}u{match[2]}{length:g}u", text)


def render(targets, tables, sources):
    """Netlist texts by cell, with every listed device sized."""
    texts = {}
    for target in targets:
        for key in ("name", "type", "l", "id", "gm_id", "reason"):
            if key not in target:
                raise ValueError(f"target {target.get('name', '?')} has no {key}")
        cell, device = target["name"].split("_", 1)
        if cell not in sources:
            raise ValueError(f"{target['name']}: no netlist of cell {cell}")
        text = texts.get(cell, sources[cell])
        width, length = size(target, tables)
        for copy, count in target.get("units", {device: 1}).items():
            if not isinstance(count, int) or count < 1:
                raise ValueError(f"{target['name']}: {copy} has {count!r} units")
            text = place(text, copy, width * count, length)
        texts[cell] = text
    for cell, text in texts.items():
        body = text.split("\n", 1)[1] if text.startswith(MARK) else text
        texts[cell] = f"{MARK}\n{body}"
    return texts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("targets")
    parser.add_argument("tables")
    parser.add_argument("netlists", help="folder of the hand-written netlists")
    parser.add_argument("output", help="folder for the sized netlists")
    arguments = parser.parse_args()
    targets = tomllib.loads(Path(arguments.targets).read_text())["device"]
    tables = {kind: numpy.load(Path(arguments.tables) / f"{kind}.npz") for kind in ("nmos", "pmos")}
    folder, output = Path(arguments.netlists), Path(arguments.output)
    sources = {path.stem: path.read_text() for path in sorted(folder.glob("*.spice"))}
    try:
        texts = render(targets, tables, sources)
    except ValueError as error:
        sys.exit(f"size: {error}")
    output.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (output / f"{cell}.spice").write_text(text)


if __name__ == "__main__":
    main()
