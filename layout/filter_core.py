#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

ACTIV, GATPOLY, CONT, PSD, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
LABEL = 25

# track plan
PITCH = 1.0
COLUMN_PITCH = 1.0
WIRE = 0.26
VIA = 0.19
FINGER_GAP = 0.42
GROUP_GAP = 1.2
BUS_PITCH = 0.8
BUS_WIDTH = 0.3

# rows by device group, from the bottom up
# each stage's loads and cascodes sit next to its pair, so that the mirror nodes get short columns, and the o stage
# lies lowest, because d1 hands its o-stage mirror gates down to the rectifier drive
CONVEYOR_GROUPS = {
    "bias sinks": [("nmos", "vss", [("centroid", "xm1 xm2"), ("units", "xm1c xm2c"), ("plain", "xm2b xm2p xm36 xm37 xm38")]),
                   ("nmos", "vss", [("centroid", "xm17 xm18"), ("units", "xm17c xm18c"), ("plain", "xm18b xm18p xm43 xm44")])],
    "o loads": [("nmos", "vss", [("centroid", "xm23 xm24 xm25 xm27 xm30 xm32 xm34"), ("plain", "xm41 xm42")])],
    "o cascodes": [("nmos", "vss", [("units", "xm60 xm61 xm62 xm63 xm64"), ("plain", "xm58 xm59 xm66")])],
    "o pair": [("pmos", "otail", [("abba", "xm21 xm22")])],
    "o mirrors": [("pmos", "vdd", [("centroid", "xm28 xm31 xm33"), ("units", "xm26 xm29")])],
    "x loads": [("nmos", "vss", [("centroid", "xm7 xm8 xm9 xm12 xm14 xm16"), ("plain", "xm39 xm40")])],
    "x cascodes": [("nmos", "vss", [("units", "xm53 xm54 xm55 xm56"), ("plain", "xm51 xm52 xm65")])],
    "x pair": [("pmos", "xtail", [("abba", "xm5 xm6")])],
    "x mirrors": [("pmos", "vdd", [("centroid", "xm10 xm11 xm13 xm15"), ("plain", "xm35 xm45 xm46 xm47 xm48 xm49")])],
    "x tail": [("pmos", "vdd", [("centroid", "xm3 xm4")]),
               ("pmos", "vdd", [("units", "xm3c xm4c"), ("plain", "xm50 xm3b xm3p xm3q xm4p")])],
    "o tail": [("pmos", "vdd", [("centroid", "xm19 xm20")]),
               ("pmos", "vdd", [("units", "xm19c xm20c"), ("plain", "xm57 xm19b xm19p xm19q xm20p")])],
}
CONVEYOR_ROWS = [row for rows in CONVEYOR_GROUPS.values() for row in rows]
DRIVE_ROWS = [
    ("pmos", "vdd", [("centroid", "xm75"), ("plain", "xm73")]),
    ("nmos", "vss", [("centroid", "xm76 xm74")]),
    ("nmos", "vss", [("units", "xm77"), ("plain", "xm78")]),
]
PARK_ROWS = [
    ("nmos", "vss", [("plain", "xm1 xm3 xm5")]),
    ("pmos", "vdd", [("plain", "xm2 xm4 xm6")]),
]
CLEARANCE = {METAL3: 0.5, METAL5: 2.5, TOPMETAL1: 4.0}
CONVEYORS = ["xd1", "xd2", "xd3"]


# mirror gates of the x and o stages: their wiring sets the poles that lower 1/Q, and coupling between the two
# halves counts twice, because they swing in opposite directions
MIRROR_NODES = {"xleft", "xright", "xup", "oleft", "oright", "odown", "oup"}


def spaced(nets):
    """Track slots in order, with one slot left free after a mirror node."""
    slots, slot = [], 0
    for net in nets:
        slots.append(slot)
        slot += 2 if net in MIRROR_NODES else 1
    return slots


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def microns(text):
    """A size in um from a netlist value such as 80u, 450n or 4e-6."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[munpf]?)", text.strip().lower())
    if not found:
        raise SystemExit(f"layout: cannot read the size {text!r}; the drawing needs plain numbers")
    scale = {"": 1e6, "m": 1e3, "u": 1, "n": 1e-3, "p": 1e-6, "f": 1e-9, "meg": 1e12}[found[2]]
    return float(found[1]) * scale


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict


@dataclass
class Subcircuit:
    ports: list
    devices: dict = field(default_factory=dict)


def read_netlist(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found[words[1]] = Subcircuit(words[2:])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current.devices[words[0].lower()] = Device(words[0].lower(), nodes[:-1], nodes[-1].lower(), values)
    return found


class Drawing:
    """A gdstk cell with helpers for boxes, vias and labels."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))), (snap(max(x1, x2)), snap(max(y1, y2))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))


class DeviceLibrary:
    """The kit's PCells, each variant made once through the klayout module, written to a GDS and read by gdstk."""

    def __init__(self, folder):
        sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.db = klayout.db
        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.folder = folder
        self.wanted = {}
        self.cells = {}

    def want(self, pcell, **parameters):
        key = (pcell, *sorted(parameters.items()))
        if key not in self.wanted:
            name = pcell + "_" + "_".join(f"{k}{v}".replace(".", "p") for k, v in sorted(parameters.items()))
            proxy = self.layout.create_cell(pcell, "SG13_dev", {k: f"{v}u" if isinstance(v, float) else v for k, v in parameters.items()})
            if proxy is None:
                raise SystemExit(f"layout: the kit has no PCell {pcell}")
            static = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
            static.name = name
            self.wanted[key] = name
        return key

    def load(self):
        path = self.folder / "devices.gds"
        keep = {self.layout.cell(name).cell_index() for name in self.wanted.values()}
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() not in keep and cell.is_top():
                self.layout.delete_cell(cell.cell_index())
        self.layout.write(str(path))
        library = gdstk.read_gds(str(path))
        by_name = {cell.name: cell for cell in library.cells}
        self.cells = {key: by_name[name] for key, name in self.wanted.items()}

    def cell(self, key):
        return self.cells[key]

    def boxes(self, key, layer):
        found = [polygon.bounding_box() for polygon in self.cells[key].polygons if (polygon.layer, polygon.datatype) == layer]
        return sorted(((a[0], a[1], b[0], b[1]) for a, b in found))


KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"


@dataclass
class Finger:
    device: str  # "" for a dummy
    kind: str
    width: float
    length: float
    drain: str
    gate: str
    source: str
    outer: int = 0  # a dummy's free side: -1 left, +1 right
    flipped: bool = False

    @property
    def sides(self):
        return (self.drain, self.source) if self.flipped else (self.source, self.drain)


def orient(group):
    """Flips fingers so that as many neighbouring strips as possible carry the same net, which keeps signal strips apart."""
    cost, choice = {False: 0, True: 0}, []
    for previous, finger in zip(group, group[1:]):
        step, best = {}, {}
        for flipped in (False, True):
            left = finger.source if not flipped else finger.drain
            options = [(cost[before] + ((previous.drain if not before else previous.source) != left), before) for before in (False, True)]
            step[flipped], best[flipped] = min(options)
        cost = step
        choice.append(best)
    state = min(cost, key=cost.get)
    for finger, best in zip(group[::-1], [*choice[::-1], None]):
        finger.flipped = state
        if best is not None:
            state = best[state]


def centroid_order(counts):
    """Units of each device in a symmetric sequence, so that every device with an even count is centred."""
    half = {name: count // 2 for name, count in counts.items()}
    total = sum(half.values())
    placed, left = Counter(), []
    for step in range(total):
        name = max(half, key=lambda one: (half[one] * (step + 1) / total - placed[one], half[one]) if placed[one] < half[one] else (-1e9, 0))
        placed[name] += 1
        left.append(name)
    middle = sorted((name for name, count in counts.items() if count % 2), key=lambda name: -counts[name])
    centre = []
    for name in middle:
        centre = [name, *centre] if len(centre) % 2 else [*centre, name]
    return left + centre + left[::-1]


def abba_order(counts):
    first, second = counts
    if counts[first] != counts[second] or counts[first] % 2:
        return centroid_order(counts)
    return [first, second, second, first] * (counts[first] // 2)


class Block:
    """Rows of transistors with their channels, and Metal3 columns at the right for nets that leave a channel."""

    def __init__(self, name, subcircuit, rows, ports, library):
        self.name, self.subcircuit, self.rows, self.ports, self.library = name, subcircuit, rows, ports, library
        self.fingers = self._fingers()

    def _mos(self, name):
        device = self.subcircuit.devices[name]
        if not re.fullmatch(r"sg13_hv_[np]mos", device.model):
            raise SystemExit(f"layout: {name} is a {device.model}, not an hv MOS")
        count = int(float(device.values.get("ng", "1")))
        width, length = microns(device.values["w"]), microns(device.values["l"])
        finger = snap(width / count)
        if abs(finger * count / width - 1) > 0.005:
            raise SystemExit(f"layout: {name} has w={width}u in {count} fingers, which is off the {GRID} um grid")
        return device, count, finger, length

    def _fingers(self):
        used, rows = set(), []
        for kind, tap, groups in self.rows:
            row = []
            for style, names in groups:
                names = names.split()
                counts, sizes = {}, {}
                for name in names:
                    device, count, width, length = self._mos(name)
                    if device.model != f"sg13_hv_{kind}" or device.nodes[3] != tap:
                        raise SystemExit(f"layout: {name} ({device.model}, body {device.nodes[3]}) does not belong in a {kind} row on {tap}")
                    counts[name], sizes[name] = count, (width, length)
                    used.add(name)
                # units are centred like a mirror but get no dummies, because nothing matches them
                order = {"centroid": centroid_order, "units": centroid_order, "abba": abba_order,
                         "plain": lambda c: [n for n in c for _ in range(c[n])]}[style](counts)
                group = []
                for name in order:
                    drain, gate, source, _ = self.subcircuit.devices[name].nodes
                    group.append(Finger(name, kind, *sizes[name], drain, gate, source))
                if style in ("centroid", "abba"):
                    width, length = sizes[max(counts, key=counts.get)]
                    group = [Finger("", kind, width, length, tap, tap, tap, -1), *group, Finger("", kind, width, length, tap, tap, tap, 1)]
                orient(group)
                row.append(group)
            rows.append((kind, tap, row))
        missing = sorted(name for name, device in self.subcircuit.devices.items() if device.model.startswith("sg13_hv_") and name not in used)
        if missing:
            raise SystemExit(f"layout: {self.name} places no row for {', '.join(missing)}")
        return rows

    def request(self):
        for _, _, row in self.fingers:
            for group in row:
                for finger in group:
                    finger.key = self.library.want(finger.kind + "HV", w=finger.width, l=finger.length, ng="1")

    def draw(self, labelled=False):
        """Draws the block with its lower left corner near (0, 0); returns {port: column x} and the column's lower end."""
        drawing = Drawing(self.name)
        rows, tracks, wells = [], defaultdict(list), []
        top = None
        plans = [self._row_plan(kind, tap, row) for kind, tap, row in self.fingers]
        edge = max(plan["right"] for plan in plans)
        for plan in plans:
            # right-aligned rows keep the tracks to the columns short
            shift = edge - plan["right"]
            plan["placed"] = [(finger, x + shift, *rest) for finger, x, *rest in plan["placed"]]
            plan["left"] += shift
            plan["right"] += shift
            plan["well"] = (plan["well"][0] + shift, plan["well"][1], plan["well"][2] + shift, plan["well"][3])
        for plan in plans:
            kind, tap = plan["kind"], plan["tap"]
            if top is None:
                offset = -plan["bottom"]
            else:
                offset = top["tracks"] + 1.0 - plan["bottom"]
                if kind == "pmos" and (top["kind"] == "nmos" or top["tap"] != tap):
                    offset = max(offset, top["feature"] + 2.0 - plan["well"][1])
                if kind == "nmos" and top["kind"] == "pmos":
                    offset = max(offset, top["well"][3] + 1.5 - plan["bottom"])
            offset = snap(offset)
            self._draw_row(drawing, plan, offset, tracks, wells)
            top = {"kind": kind, "tap": tap, "tracks": offset + plan["top"],
                   "feature": offset + (plan["well"][3] if kind == "pmos" else plan["height"]),
                   "well": [value + offset * (n % 2) for n, value in enumerate(plan["well"])] if kind == "pmos" else None}
            rows.append(plan)

        right = max(plan["right"] for plan in rows) + 2.0
        channels = defaultdict(set)
        for net, pieces in tracks.items():
            for y, _, _ in pieces:
                channels[net].add(y)
        inner = sorted(net for net in tracks if len(channels[net]) > 1 and net not in self.ports)
        columns = [net for net in inner if net in MIRROR_NODES] + [net for net in inner if net not in MIRROR_NODES] + list(self.ports)
        column_x = {net: snap(right + slot * COLUMN_PITCH + WIRE / 2) for net, slot in zip(columns, spaced(columns))}
        bottom = snap(min(y for pieces in tracks.values() for y, _, _ in pieces) - 1.5)
        for net, pieces in tracks.items():
            for y, x1, x2 in pieces:
                end = column_x.get(net, x2)
                drawing.box(METAL2, x1 - 0.2, y - WIRE / 2, max(x2, end) + 0.2, y + WIRE / 2)
                if net in column_x:
                    drawing.square(VIA2, end, y, VIA)
        for net, x in column_x.items():
            ys = [y for y, _, _ in tracks.get(net, [])]
            if net not in tracks:
                raise SystemExit(f"layout: the port {net} of {self.name} reaches no device")
            low = bottom if net in self.ports else min(ys) - 0.2
            drawing.box(METAL3, x - WIRE / 2, low, x + WIRE / 2, max(ys) + 0.2)
            if labelled and net in self.ports:
                drawing.label(METAL3, net, x, low + 0.1)
        self.width = column_x[columns[-1]] + 1.0
        self.bottom = bottom
        self.columns = column_x
        self.cell = drawing.cell
        return drawing.cell

    def _row_plan(self, kind, tap, row):
        x, placed = 0.0, []
        for group in row:
            for finger in group:
                key = finger.key
                activ = max(self.library.boxes(key, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
                strips = [b for b in self.library.boxes(key, METAL1)]
                poly = max(self.library.boxes(key, GATPOLY), key=lambda b: b[3] - b[1])
                placed.append((finger, x - activ[0], activ, strips[0], strips[-1], poly))
                x += activ[2] - activ[0] + FINGER_GAP
            x += GROUP_GAP - FINGER_GAP
        height = max(finger.width for finger, *_ in placed)
        sd_nets, gate_nets = [], []
        for finger, *_ in placed:
            for net in (finger.source, finger.drain):
                if net != tap and net not in sd_nets:
                    sd_nets.append(net)
            if finger.device and finger.gate not in gate_nets:
                gate_nets.append(finger.gate)
        sd_nets.append(tap)
        sd_y = {net: -1.4 - slot * PITCH for net, slot in zip(sd_nets, spaced(sd_nets))}
        gate_y = {net: height + 1.2 + slot * PITCH for net, slot in zip(gate_nets, spaced(gate_nets))}
        tap_y = sd_y[tap]
        left, right = placed[0][1], x - GROUP_GAP
        well = (left - 1.2, tap_y - 1.0, right + 1.2, height + 1.0)
        return {"kind": kind, "tap": tap, "placed": placed, "sd": sd_y, "gate": gate_y, "height": height, "left": left,
                "right": right, "well": well, "activ": 0.0, "bottom": (well[1] if kind == "pmos" else tap_y - 0.5),
                "top": max([height + 0.56, *gate_y.values()]) + WIRE / 2}

    def _draw_row(self, drawing, plan, offset, tracks, wells):
        kind, tap, placed = plan["kind"], plan["tap"], plan["placed"]
        height, left, right = plan["height"], plan["left"], plan["right"]
        spans = defaultdict(list)
        for finger, x, activ, first, last, poly in placed:
            drawing.place(self.library.cell(finger.key), x, offset)
            gate_x = x + (poly[0] + poly[2]) / 2
            top = offset + finger.width

            # gate head
            drawing.box(GATPOLY, x + poly[0], top, x + poly[2], top + 0.56)
            drawing.square(CONT, gate_x, top + 0.4, 0.16)
            drawing.box(METAL1, gate_x - WIRE / 2, top + 0.27, gate_x + WIRE / 2, top + 0.53)

            for net, strip in zip(finger.sides, (first, last)):
                strip_x = x + (strip[0] + strip[2]) / 2
                y = offset + plan["sd"][net]
                drawing.box(METAL1, strip_x - WIRE / 2, y - VIA / 2 - 0.05, strip_x + WIRE / 2, offset + 0.3)
                drawing.square(VIA1, strip_x, y, VIA)
                spans[net, y].append(strip_x)
            if finger.device:
                y = offset + plan["gate"][finger.gate]
                drawing.box(METAL1, gate_x - WIRE / 2, top + 0.27, gate_x + WIRE / 2, y + VIA / 2 + 0.05)
                drawing.square(VIA1, gate_x, y, VIA)
                spans[finger.gate, y].append(gate_x)
            else:
                strip = first if finger.outer < 0 else last
                strip_x = x + (strip[0] + strip[2]) / 2
                drawing.box(METAL1, min(strip_x, gate_x) - WIRE / 2, top + 0.27, max(strip_x, gate_x) + WIRE / 2, top + 0.53)
                drawing.box(METAL1, strip_x - WIRE / 2, min(top - 0.3, offset + 0.3), strip_x + WIRE / 2, top + 0.53)

        # well or substrate tie under the channel
        tap_y = offset + plan["sd"][tap]
        drawing.box(ACTIV, left - 0.6, tap_y - 0.18, right + 0.6, tap_y + 0.18)
        count = int((right - left + 1.0) / 0.4)
        start = (left + right) / 2 - (count - 1) * 0.2
        for n in range(count):
            drawing.square(CONT, start + n * 0.4, tap_y, 0.16)
        drawing.box(METAL1, left - 0.6, tap_y - WIRE / 2, right + 0.6, tap_y + WIRE / 2)
        taken = spans[tap, tap_y]
        for n in range(int((right - left) / 2.0) + 1):
            spot = left + n * 2.0
            if all(abs(spot - other) > 0.5 for other in taken):
                drawing.square(VIA1, spot, tap_y, VIA)
        taken.append(left)
        if kind == "nmos":
            drawing.box(PSD, left - 0.8, tap_y - 0.38, right + 0.8, tap_y + 0.38)
        else:
            drawing.box(PSD, left - 0.18, offset - 0.4, right + 0.18, offset + height + 0.8)
            well = plan["well"]
            drawing.box(NWELL, well[0], offset + well[1], well[2], offset + well[3])
        margin = 0.62 if kind == "pmos" else 0.52
        drawing.box(THICKOX, left - margin, offset - margin, right + margin, offset + height + 0.56 + 0.4)

        for (net, y), xs in spans.items():
            tracks[net].append((y, min(xs), max(xs)))


class Capacitors:
    """C1 and C2 as unit capacitors on one row, ABBAABBA; top plates to bars above (first) and below (second)."""

    GAP = 3.0
    BAR = 2.0

    def __init__(self, subcircuit, library):
        self.caps = [device for device in subcircuit.devices.values() if device.model == "cap_cmim"]
        if len(self.caps) != 2 or self.caps[0].nodes[1] != self.caps[1].nodes[1]:
            raise SystemExit("layout: the core needs two cap_cmim on one common bottom plate")
        sizes = {(microns(cap.values["w"]), microns(cap.values["l"])) for cap in self.caps}
        if len(sizes) != 1:
            raise SystemExit("layout: C1 and C2 differ in size, so they share no unit")
        width, length = sizes.pop()
        self.unit = (snap(width / 2), snap(length / 2))
        self.key = library.want("cmim", w=self.unit[0], l=self.unit[1])
        self.library = library

    def draw(self):
        drawing = Drawing("capacitors")
        first, second = (cap.nodes[0] for cap in self.caps)
        bottom = self.caps[0].nodes[1]
        width, length = self.unit
        pitch = width + 1.2 + self.GAP
        order = [first, second, second, first] * 2
        tabs = {first: [], second: []}
        for n, net in enumerate(order):
            x = n * pitch
            drawing.place(self.library.cell(self.key), x, 0)
            tabs[net].append(x + width / 2)
            if net == first:
                drawing.box(TOPMETAL1, x + width / 2 - 2, length - 1, x + width / 2 + 2, length + self.GAP + self.BAR)
            else:
                drawing.box(TOPMETAL1, x + width / 2 - 2, 1, x + width / 2 + 2, -self.GAP - self.BAR)
        right = (len(order) - 1) * pitch + width
        drawing.box(METAL5, -0.6, -0.6, right + 0.6, length + 0.6)

        # bars, and the riser of the lower bar round the left end
        upper = (length + self.GAP, length + self.GAP + self.BAR)
        lower = (-self.GAP - self.BAR, -self.GAP)
        drawing.box(TOPMETAL1, min(tabs[first]) - 2, upper[0], max(tabs[first]) + 2, upper[1])
        riser = -0.6 - 4.0
        drawing.box(TOPMETAL1, riser - self.BAR, lower[0], max(tabs[second]) + 2, lower[1])
        drawing.box(TOPMETAL1, riser - self.BAR, lower[0], riser, upper[1])
        self.cell = drawing.cell
        self.top = upper[1]
        # where each net leaves upward: (net, layer, x)
        self.exits = [(second, TOPMETAL1, riser - self.BAR / 2, upper[1]), (first, TOPMETAL1, (tabs[first][0] + tabs[first][1]) / 2, upper[1]),
                      (bottom, METAL5, (tabs[first][-1] + tabs[second][-1]) / 2, length + 1.6)]
        self.left, self.right = riser - self.BAR, right + 0.6
        self.low = lower[0]
        return drawing.cell


class Resistors:
    """The two common-mode resistors as interleaved serpentines of equal rppd strips, with a dummy at each end."""

    LONGEST = 90.0
    PITCH = 1.4

    def __init__(self, subcircuit, library, ends=("inp", "inn"), common="vcm"):
        resistors = [device for device in subcircuit.devices.values() if device.model == "rppd"]
        self.ends, self.common = ends, common
        lengths, widths = [], set()
        for end in ends:
            total, net, left = 0.0, end, list(resistors)
            while net != common:
                step = [device for device in left if net in device.nodes[:2]]
                if len(step) != 1:
                    raise SystemExit(f"layout: the resistor string from {end} to {common} branches or breaks at {net}")
                device = step[0]
                left.remove(device)
                if microns(device.values.get("b", "0")):
                    raise SystemExit(f"layout: {device.name} is bent; the drawing needs straight rppd")
                total += microns(device.values["l"])
                widths.add(microns(device.values["w"]))
                net = device.nodes[1] if device.nodes[0] == net else device.nodes[0]
            lengths.append(total)
        if len(widths) != 1 or abs(lengths[0] - lengths[1]) > 1e-6:
            raise SystemExit("layout: the two resistor strings differ, so they cannot be interleaved")
        self.count = math.ceil(lengths[0] / self.LONGEST - 1e-9)
        self.width, self.length = widths.pop(), snap(lengths[0] / self.count)
        self.key = library.want("rppd", w=self.width, l=self.length, b="0")
        self.library = library

    def draw(self):
        drawing = Drawing("resistors")
        length, count = self.length, self.count
        centre = self.width / 2

        def x(position):
            return position * self.PITCH + centre

        for position in range(-1, 2 * count + 1):
            drawing.place(self.library.cell(self.key), position * self.PITCH, 0)
        low, high = -0.28, length + 0.28

        # strings: the first on Metal1 jumpers, the second on Metal2
        for side in (0, 1):
            for n in range(count - 1):
                a, b = x(2 * n + side), x(2 * n + 2 + side)
                head = high if n % 2 == 0 else low
                out = 1 if n % 2 == 0 else -1
                if side == 0:
                    level = head + out * 0.95
                    for spot in (a, b):
                        drawing.box(METAL1, spot - WIRE / 2, head, spot + WIRE / 2, level + out * WIRE / 2)
                    drawing.box(METAL1, a - WIRE / 2, level - WIRE / 2, b + WIRE / 2, level + WIRE / 2)
                else:
                    level = head + out * 1.75
                    for spot in (a, b):
                        drawing.square(VIA1, spot, head, VIA)
                        drawing.box(METAL2, spot - WIRE / 2, head - out * 0.15, spot + WIRE / 2, level + out * WIRE / 2)
                    drawing.box(METAL2, a - WIRE / 2, level - WIRE / 2, b + WIRE / 2, level + WIRE / 2)

        # terminals: the two ends leave to the left, the common end and the dummies to the right
        rows = {self.ends[0]: -3.0, self.ends[1]: -3.6, self.common: -4.4}
        column = {self.ends[0]: x(-1) - 1.5, self.ends[1]: x(-1) - 2.1, self.common: x(2 * count) + 1.8}
        drawing.box(METAL1, x(0) - WIRE / 2, rows[self.ends[0]] - 0.15, x(0) + WIRE / 2, low)
        drawing.square(VIA1, x(0), rows[self.ends[0]], VIA)
        drawing.square(VIA1, x(1), low, VIA)
        drawing.box(METAL2, x(1) - WIRE / 2, rows[self.ends[1]] - WIRE / 2, x(1) + WIRE / 2, low + 0.15)
        for net in self.ends:
            drawing.box(METAL2, column[net] - 0.2, rows[net] - WIRE / 2, x(rows[net] == -3.6) + 0.2, rows[net] + WIRE / 2)
        last = [x(2 * count - 2), x(2 * count - 1)]
        for spot in [x(-1), *last, x(2 * count)]:
            drawing.box(METAL1, spot - WIRE / 2, rows[self.common] - 0.15, spot + WIRE / 2, low)
            drawing.square(VIA1, spot, rows[self.common], VIA)
        drawing.box(METAL2, x(-1) - 0.2, rows[self.common] - WIRE / 2, column[self.common] + 0.2, rows[self.common] + WIRE / 2)
        for position, side in ((-1, -1), (2 * count, 1)):
            edge = x(position) + side * 0.75
            drawing.box(METAL1, edge - WIRE / 2, low - 0.15, edge + WIRE / 2, high + 0.15)
            for head in (low, high):
                drawing.box(METAL1, min(edge, x(position)) - WIRE / 2, head - 0.15, max(edge, x(position)) + WIRE / 2, head + 0.15)
        top = high + 3.0
        for net, spot in column.items():
            drawing.square(VIA2, spot, rows[net], VIA)
            drawing.box(METAL3, spot - WIRE / 2, rows[net] - 0.2, spot + WIRE / 2, top)
        self.cell = drawing.cell
        self.top = top
        self.exits = [(net, METAL3, spot, top) for net, spot in column.items()]
        self.left, self.right = min(column.values()) - 1, max(column.values()) + 1
        self.low = -5.0
        return drawing.cell


def conveyor_block(netlists, library):
    conveyor = netlists["conveyor"]
    return Block("conveyor", conveyor, CONVEYOR_ROWS, conveyor.ports, library)


def drive_block(netlists, library):
    drive = netlists["rectifier_drive"]
    return Block("rectifier_drive", drive, DRIVE_ROWS, drive.ports, library)


def park_block(netlists, library):
    core = netlists["filter_core"]
    nets = []
    for _, _, groups in PARK_ROWS:
        for _, names in groups:
            for name in names.split():
                nets += [net for net in core.devices[name].nodes if net not in nets]
    return Block("park", core, PARK_ROWS, nets, library)


def conveyor_nets(netlists, device):
    """{conveyor port: core net} of one instance; the nets that a dvcccta keeps inside come back as None."""
    if device.model == "conveyor":
        return dict(zip(netlists["conveyor"].ports, device.nodes))
    if device.model != "dvcccta":
        raise SystemExit(f"layout: {device.name} is no conveyor")
    wrapper = netlists["dvcccta"]
    outer = dict(zip(wrapper.ports, device.nodes))
    inner = [one for one in wrapper.devices.values() if one.model == "conveyor"]
    if len(inner) != 1 or len(wrapper.devices) != 1:
        raise SystemExit("layout: dvcccta must hold exactly one conveyor")
    return {port: outer.get(net) for port, net in zip(netlists["conveyor"].ports, inner[0].nodes)}


class Core:
    """The conveyors, the rectifier drive and the park switches in a row above the buses, the capacitors and
    resistors below them."""

    def __init__(self, netlists, library):
        self.netlists, self.core = netlists, netlists["filter_core"]
        self.conveyors = [(name, conveyor_nets(netlists, self.core.devices[name])) for name in CONVEYORS]
        drives = [device for device in self.core.devices.values() if device.model == "rectifier_drive"]
        if len(drives) != 1:
            raise SystemExit("layout: the core needs exactly one rectifier_drive")
        self.drive_nets = dict(zip(netlists["rectifier_drive"].ports, drives[0].nodes))
        # d1's mirror gates run on buses between quiet ones
        self.mirror_nets = [net for port, net in self.drive_nets.items() if port in MIRROR_NODES]
        self.conveyor = conveyor_block(netlists, library)
        self.drive = drive_block(netlists, library)
        self.park = park_block(netlists, library)
        self.capacitors = Capacitors(self.core, library)
        self.resistors = Resistors(self.core, library)

    def request(self):
        self.conveyor.request()
        self.drive.request()
        self.park.request()

    def draw(self):
        drawing = Drawing("filter_core")
        conveyor, drive, park = self.conveyor.draw(), self.drive.draw(), self.park.draw()
        capacitors, resistors = self.capacitors.draw(), self.resistors.draw()

        # cells above the buses, the rectifier drive beside d1
        drops, x = [], 0.0
        for n, (name, ports) in enumerate(self.conveyors):
            drawing.place(conveyor, x, -self.conveyor.bottom)
            drops += [(ports[port], METAL3, x + spot) for port, spot in self.conveyor.columns.items() if ports.get(port)]
            x += self.conveyor.width + 4.0
            if n == 0:
                drawing.place(drive, x, -self.drive.bottom)
                drops += [(self.drive_nets[port], METAL3, x + spot) for port, spot in self.drive.columns.items() if port in self.drive_nets]
                x += self.drive.width + 4.0
        drawing.place(park, x + 1.5, -self.park.bottom)
        drops += [(port, METAL3, x + 1.5 + spot) for port, spot in self.park.columns.items() if port in self.park.ports]
        right = x + 1.5 + self.park.width

        # buses: nets that the passives need lie lowest, so that few drops from above meet rises from below
        exits = {net for net, *_ in self.capacitors.exits + self.resistors.exits}
        nets = [net for net in dict.fromkeys([*self.core.ports, *(net for net, _, _ in drops)]) if net not in exits]
        nets += [net for net in dict.fromkeys([*self.core.ports, *(net for net, *_ in self.capacitors.exits + self.resistors.exits)]) if net in exits]
        quiet = [net for net in nets if net not in self.mirror_nets]
        nets = [net for pair in zip(self.mirror_nets, quiet) for net in pair] + [net for net in quiet if net not in quiet[:len(self.mirror_nets)]]
        bus = {net: -2.0 - n * BUS_PITCH for n, net in enumerate(nets)}
        floor = min(bus.values()) - 4.0

        # passives below the buses, moved sideways until no rise meets a drop of another net
        capacitor_y = floor - self.capacitors.top
        resistor_y = floor - self.resistors.top
        for step in range(40):
            capacitor_x = -self.capacitors.left + step * 0.7
            resistor_x = capacitor_x + self.capacitors.right + 6.0 - self.resistors.left
            rises = [(net, layer, capacitor_x + spot, capacitor_y + start) for net, layer, spot, start in self.capacitors.exits]
            rises += [(net, layer, resistor_x + spot, resistor_y + start) for net, layer, spot, start in self.resistors.exits]
            spans = [(METAL3, x, bus[net] - 0.2, 0.0, net) for net, _, x in drops]
            spans += [(layer, x, start, bus[net] + 0.2, net) for net, layer, x, start in rises]
            if not any(other[0] == layer and other[4] != net and abs(other[1] - x) < CLEARANCE[layer] and other[2] < high and low < other[3]
                       for n, (layer, x, low, high, net) in enumerate(spans) for other in spans[n + 1:]):
                break
        else:
            raise SystemExit("layout: no place of the passives keeps their rises clear of the drops")
        drawing.place(capacitors, capacitor_x, capacitor_y)
        drawing.place(resistors, resistor_x, resistor_y)

        reach = defaultdict(list)
        for net, _, x, *_ in drops + rises:
            reach[net].append(x)
        for net, y in bus.items():
            if not reach[net]:
                raise SystemExit(f"layout: the port {net} reaches no cell")
            start, end = min(reach[net]) - 1.0, max(reach[net]) + 1.0
            drawing.box(METAL4, start, y - BUS_WIDTH / 2, end, y + BUS_WIDTH / 2)
            if net in self.core.ports:
                drawing.label(METAL4, net, start + 0.5, y)
        for net, layer, x in drops:
            y = bus[net]
            drawing.box(METAL3, x - WIRE / 2, y - 0.2, x + WIRE / 2, 0.0)
            drawing.square(VIA3, x, y, VIA)
        for net, layer, x, start in rises:
            y = bus[net]
            if layer == METAL3:
                drawing.box(METAL3, x - WIRE / 2, start, x + WIRE / 2, y + 0.2)
                drawing.square(VIA3, x, y, VIA)
            elif layer == METAL5:
                drawing.box(METAL5, x - 1.0, start - 1.0, x + 1.0, y + 0.5)
                drawing.square(VIA4, x, y, VIA)
            else:
                drawing.box(TOPMETAL1, x - Capacitors.BAR / 2, start - 1.0, x + Capacitors.BAR / 2, y + 1.0)
                drawing.box(METAL5, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
                drawing.square(TOPVIA1, x, y, 0.42)
                drawing.square(VIA4, x, y, VIA)
        self.cell = drawing.cell
        return drawing.cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", choices=["filter_core", "conveyor", "rectifier_drive", "park"], default="filter_core")
    arguments = parser.parse_args()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)

    netlists = read_netlist(ROOT / "ip" / "dvcccta.spice") | read_netlist(ROOT / "ip" / "filter_core.spice")
    library = DeviceLibrary(arguments.output.parent)
    core = Core(netlists, library)
    core.request()
    library.load()

    if arguments.cell == "filter_core":
        cell = core.draw()
    else:
        cell = {"conveyor": core.conveyor, "rectifier_drive": core.drive, "park": core.park}[arguments.cell].draw(labelled=True)
    gds = gdstk.Library("hoist_wake", unit=1e-6, precision=1e-9)
    gds.add(cell, *cell.dependencies(True))
    gds.write_gds(str(arguments.output))


if __name__ == "__main__":
    main()
