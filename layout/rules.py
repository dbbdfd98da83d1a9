#!/usr/bin/env python3
"""The project's own measurement of two SG13G2 rules on a GDS: LU.b and the spacing beside wide metal lines."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE_REACH = 20.0


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: str
    space: float  # um, at least this beside the line
    wider: float  # a line counts when it is wider than this
    run: float  # and runs parallel for more than this


SPACINGS = [Spacing("M1.e", "Metal1", 0.22, 0.3, 1.0), Spacing("M1.f", "Metal1", 0.6, 10.0, 10.0)]
SPACINGS += [Spacing(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)]
SPACINGS += [Spacing(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)]
SPACINGS += [Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


class RuleError(Exception):
    pass


def load(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if name:
        if not layout.has_cell(name):
            raise RuleError(f"{path} has no cell {name}")
        return layout, layout.cell(name)
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name the one to check")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def disk(radius, dbu, sides=64):
    """A polygon inside the circle of this radius, so a reach measured with it never exceeds the radius."""
    inner = math.floor(radius / dbu) - 1
    return db.Polygon([db.Point(round(inner * math.cos(2 * math.pi * n / sides)), round(inner * math.sin(2 * math.pi * n / sides)))
                       for n in range(sides)])


def latch_up(layout, cell):
    """LU.b: the parts of N+ areas outside NWell that lie more than 20 um from every substrate tie."""
    activ, plus, well, contacts = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL, CONT))
    nplus = activ - plus - well
    ties = (activ & plus - well).interacting(contacts)
    if nplus.is_empty():
        return []
    if ties.is_empty():
        far = nplus
    else:
        reach = ties.minkowski_sum(disk(TIE_REACH, layout.dbu))
        far = nplus - reach
    return [("LU.b", polygon.bbox(), "N+ more than 20 um from a substrate tie") for polygon in far.each()]


def wide_spacing(layout, cell, rule):
    metal = region(layout, cell, METALS[rule.layer])
    if metal.is_empty():
        return []
    half = round(rule.wider / 2 / layout.dbu)
    wide = metal.sized(-half, -half, 4).sized(half, half, 4) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(rule.space / layout.dbu), False, db.Metrics.Projection, None,
                              round(rule.run / layout.dbu) + 1, None)
    edges = wide.edges()
    found = []
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & edges).is_empty() for edge in (pair.first, pair.second)):
            found.append((rule.rule, pair.bbox(), f"{rule.layer} below {rule.space} um beside a line wider than {rule.wider} um "
                                                  f"over more than {rule.run} um"))
    return found


def check(path, name=None):
    layout, cell = load(path, name)
    findings = latch_up(layout, cell)
    for rule in SPACINGS:
        findings += wide_spacing(layout, cell, rule)
    return layout, cell, findings


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    try:
        layout, cell, findings = check(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    counts = {}
    for rule, box, text in findings:
        counts.setdefault((rule, text), []).append(box)
    ties = (region(layout, cell, ACTIV) & region(layout, cell, PSD) - region(layout, cell, NWELL)).count()
    print(f"rules: {cell.name}, {ties} substrate tie areas, {len(SPACINGS)} wide-line rules")
    for (rule, text), boxes in counts.items():
        places = ", ".join(f"({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f})" for box in boxes[:4])
        print(f"{rule}: {len(boxes)} violations, {text}, at {places}" + (" and more" if len(boxes) > 4 else ""))
    print(f"rules: {'FAIL' if findings else 'PASS'}, {len(findings)} violations")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
