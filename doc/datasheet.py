#!/usr/bin/env python3
"""Fills doc/datasheet.in.md with the tables of a sign-off run and the recorded runs, and draws the plots."""
import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from layout.count import count as mos_count  # noqa: E402

CORNERS = ("tt", "slow", "fast")
NOT_RUN = "not run"
RECORD = "runs/datasheet_runs.md"
TRACE = "runs/pattern_trace.csv"

# short names and conditions of the rows
ROWS = {
    "f0": ("Centre frequency after trim", "2.7 V and 3.6 V"),
    "trim_reaches_down": ("Centre frequency at code 0", "27 C, 3.3 V"),
    "trim_reaches_up": ("Centre frequency at code 15", "27 C, 3.3 V"),
    "q": ("Quality factor at code 8", "2.7 V and 3.6 V"),
    "rejection_250k": ("Rejection at 250 kHz below the peak", "after trim, 2.7 V and 3.6 V"),
    "pattern_typical": ("Pattern bit errors, typical corner", "10 mV peak at the coil"),
    "pattern": ("Pattern bit errors", "10 mV peak at the coil"),
    "pulse_width": ("Largest pulse-width error", "10 mV peak at the coil"),
    "threshold": ("Detection threshold at the coil, peak", "125 kHz, 20 mismatch samples"),
    "idle_toggles": ("Toggles with the input idle", "20 mismatch samples"),
    "threshold_hot": ("Detection threshold at the coil at 125 C, peak", "tt and slow parts at 125 C, code held"),
    "idle_toggles_hot": ("Toggles with the input idle at 125 C", "tt and slow parts at 125 C, code held"),
    "wake_time": ("Wake-up time after release", "carrier present, worse of two releases"),
    "wake_glitches": ("Data edges after an idle release", "input idle, worse of two releases"),
    "active_current": ("Active supply current", "VDD and VDDD"),
    "powerdown_current": ("Power-down current", "VDD and VDDD"),
    "stability": ("Smallest phase margin", "VCM follower and rectifier loops"),
    "startup": ("Bias settling within 10%", "release, supply ramp, supply dip"),
    "model_f0": ("Model f0 against the extracted core", "same corner and code"),
    "model_pattern_3mv": ("Pattern bit errors on the model at 3 mV", "filter noise from .noise"),
    "logic_bench": ("Failed checks of the correlator bench", "self-checking bench"),
    "logic_reset": ("Unknown outputs after reset", "Icarus"),
    "flow_violations": ("Routing, DRC and antenna violations", "routed correlator"),
    "flow_setup_slack": ("Worst setup slack", "slow and fast, 5% derate"),
    "flow_hold_slack": ("Worst hold slack", "slow and fast, 5% derate"),
    "core_q": ("Core quality factor at code 8", "core alone, 2.7 V and 3.6 V"),
    "core_q_mismatch": ("Core quality factor, mean minus and plus 3 sigma", "core alone, 20 mismatch samples"),
}
MODEL_ROWS = ("model_f0", "model_pattern_3mv")
LOGIC_ROWS = ("logic_bench", "logic_reset", "flow_violations", "flow_setup_slack", "flow_hold_slack")

# figures that the benches print beside their rows: label, bench, figure, unit
EXTRAS = [
    ("Trim code found at 27 C, 3.3 V", "bandpass", "trim_code", ""),
    ("f0 at that code, 27 C, 3.3 V", "bandpass", "trim_f0_khz", "kHz"),
    ("Q after trim", "bandpass", "q_trimmed", ""),
    ("Peak gain, BP over the coil voltage", "bandpass", "peak_gain", ""),
    ("Carrier at the coil in the pattern", "pattern", "coil_peak_mv", "mV"),
    ("Data latency behind the carrier", "pattern", "latency_us", "us"),
    ("Active supply current, every corner of the supply bench", "supply", "active_ua", "uA"),
    ("VCM output impedance at 125 kHz", "stability", "vcm_zout_ohm", "Ohm"),
    ("VCM follower phase margin", "stability", "vcm_follower_margin_deg", "deg"),
    ("Rectifier servo phase margin", "stability", "servo_margin_deg", "deg"),
]


class RunError(Exception):
    """A file of the run that is missing or can't be read."""


@dataclass
class Value:
    row: str
    corner: str
    vdd: float | None
    sample: int | None
    statistic: str | None
    value: float
    unit: str
    netlist: str


def parse_where(text):
    """(corner, vdd, sample, statistic) from a values.csv 'where' field such as 'tt vdd=2.7' or 'slow sample 3'."""
    match = re.fullmatch(r"(\w+)(?:(,)? (.+))?", text.strip())
    if not match:
        raise RunError(f"'{text}' names no corner")
    corner, comma, rest = match.groups()
    if rest is None:
        return corner, None, None, None
    if comma:
        return corner, None, None, rest
    if found := re.fullmatch(r"vdd=([0-9.]+)", rest):
        return corner, float(found[1]), None, None
    if found := re.fullmatch(r"sample (\d+)", rest):
        return corner, None, int(found[1]), None
    raise RunError(f"'{text}' is no corner, supply or sample")


def read_values(path):
    """Every value of a values.csv that signoff wrote."""
    if not path.exists():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path} has the columns {reader.fieldnames}, not row, where, value, unit, netlist")
        found = []
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise RunError(f"{path}, line {number}, has {len(line)} fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise RunError(f"{path}, line {number}: '{line['value']}' is no number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}, line {number}: the value is not finite")
            try:
                where = parse_where(line["where"])
            except RunError as error:
                raise RunError(f"{path}, line {number}: {error}") from None
            found.append(Value(line["row"], *where, value, line["unit"], line["netlist"]))
    if not found:
        raise RunError(f"{path} holds no value")
    return found


def read_table(path):
    """{row text: status} from a spec/table.md that signoff wrote."""
    if not path.exists():
        raise RunError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or [cell.strip() for cell in lines[0].strip("|").split("|")][:2] != ["Row", "Limit"]:
        raise RunError(f"{path} holds no table of rows")
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Status" not in heads:
        raise RunError(f"{path} has no Status column")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(heads):
            raise RunError(f"{path}: a row has {len(cells)} cells for {len(heads)} columns")
        found[cells[0]] = cells[heads.index("Status")]
    return found


def read_figures(folder):
    """{name: [values]} printed as 'name = number' in the logs of one run folder."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for key, value in re.findall(r"(?m)^(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", path.read_text(errors="replace")):
                found.setdefault(key, []).append(float(value))
    return found


def read_record(path):
    """{(process, code, temp, vdd): (f0 kHz, Q)} from the f0 table of the recorded runs, and its heading line."""
    if not path.exists():
        raise RunError(f"{path} is missing")
    text = path.read_text()
    found = {}
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| process")]
    for line in rows:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) < 6 or cells[0] not in CORNERS:
            continue
        try:
            process, code, temp, vdd, f0, quality = cells[0], int(cells[1]), *map(float, cells[2:6])
        except ValueError:
            raise RunError(f"{path}: the row '{line}' holds a cell that is no number") from None
        found[(process, code, temp, vdd)] = (f0, quality)
    if not found:
        raise RunError(f"{path} holds no f0 table")
    return found


def read_trace(path):
    """Columns time_us, coil_low_mv, coil_high_mv, env_mv, ith_mv of the recorded pattern trace."""
    if not path.exists():
        raise RunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    body = [line for line in lines if line and not line.startswith("#")]
    if not body or body[0].split(",") != ["time_us", "coil_low_mv", "coil_high_mv", "env_mv", "ith_mv"]:
        raise RunError(f"{path} has no trace columns")
    try:
        data = numpy.array([[float(cell) for cell in line.split(",")] for line in body[1:]])
    except ValueError:
        raise RunError(f"{path} holds a cell that is no number") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 5:
        raise RunError(f"{path} holds no trace")
    return data


def provenance(path):
    """'path, netlists of commit X' from the first lines of a record that runs/datasheet_runs.py wrote."""
    if not path.exists():
        raise RunError(f"{path} is missing")
    found = re.search(r"netlists of commit (\w+(?: with local changes[\w ,]*)?)", path.read_text()[:2000])
    if not found:
        raise RunError(f"{path} names no commit")
    return f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}, netlists of commit {found[1]}"


def number(value):
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}" if abs(value) >= 1 else f"{value:.3g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"min {number(low)}" if low is not None else f"max {number(high)}"


def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


class Sheet:
    def __init__(self, build, records):
        self.build = build
        self.records = records
        self.missing = []
        self.notes = []
        self.receiver = build / "signoff" / "hoist_wake"
        self.core = build / "signoff" / "filter_core"
        self.values = read_values(self.receiver / "spec" / "values.csv")
        self.status = read_table(self.receiver / "spec" / "table.md")
        core_values = self.core / "spec" / "values.csv"
        if core_values.exists():
            self.values += read_values(core_values)
            self.status |= read_table(self.core / "spec" / "table.md")
        else:
            self.lack("the filter core's run (signoff/filter_core.toml)")
        self.specs = {}
        for name in ("hoist_wake", "filter_core"):
            for path in (f"{name}.limits.toml", f"{name}.toml"):
                with open(ROOT / "signoff" / path, "rb") as file:
                    for spec in tomllib.load(file).get("spec", []):
                        self.specs[spec["name"]] = spec | {"config": name}

    def lack(self, what):
        if what not in self.missing:
            self.missing.append(what)

    def of(self, row, corner=None):
        return [v for v in self.values if v.row == row and (corner is None or v.corner == corner)]

    def bench(self, row):
        spec = self.specs[row]
        return "core" if spec["config"] == "filter_core" else spec["figure"].split(".")[0]

    def folders(self, bench, corner):
        """Run folders of one bench at one corner (supplies and samples included), in order."""
        base = (self.core if bench == "core" else self.receiver) / "spec" / bench
        if not base.exists():
            return []

        def key(path):
            tail = path.name[len(corner):]
            return [float(part) for part in re.findall(r"[0-9.]+", tail)] or [0.0]
        return sorted((path for path in base.iterdir()
                       if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_"))), key=key)

    def netlist(self, row):
        """Which netlist a row's figures come from, from what its runs simulated."""
        bench = self.bench(row)
        if bench == "model":
            return "model"
        if bench in ("logic", "flow"):
            return "RTL" if bench == "logic" else "routed"
        cells = [path / "cells.spice" for corner in CORNERS for path in self.folders(bench, corner)]
        cells = [path for path in cells if path.exists()]
        if not cells:
            return NOT_RUN
        if bench == "core" or any("extracted by Magic" in path.read_text(errors="replace") for path in cells):
            return "extracted core"
        return "schematic"

    def figure(self, bench, name, corner):
        """The figure as printed at one corner, its supplies or samples joined, or None where no run printed it."""
        found = []
        for folder in self.folders(bench, corner):
            values = read_figures(folder).get(name)
            if values:
                found.append(values[-1])
        if not found:
            return None
        if len(set(found)) == 1:
            return number(found[0])
        if len(found) > 2:
            return f"{number(min(found))} to {number(max(found))}"
        return " / ".join(number(value) for value in found)

    def rows(self, names):
        out = []
        for row in names:
            spec = self.specs[row]
            name, conditions = ROWS.get(row, (spec.get("about", row), ""))
            values = self.of(row)
            # kind models labels every row 'on the schematic', so the netlist column says what the benches simulated
            status = re.sub(r" on the \w+$", "", self.status.get(spec.get("about", ""), NOT_RUN))
            if not values:
                if spec.get("stretch"):
                    self.notes.append(f"stretch row {row} not run")
                else:
                    self.lack(f"{row} ({spec['figure']})")
                out.append([name, conditions, NOT_RUN, NOT_RUN, NOT_RUN, limit_text(spec), spec.get("unit", ""),
                            self.netlist(row), NOT_RUN])
                continue
            typical = [v.value for v in values if v.corner == "tt"]
            if typical and "min" in spec and "max" in spec:
                middle = number(statistics.fmean(typical))
            elif typical:
                middle = number(max(typical) if "max" in spec else min(typical))
            else:
                middle = ""
            numbers = [v.value for v in values]
            if spec.get("stretch"):
                status += ", stretch"
            out.append([name, conditions, number(min(numbers)), middle, number(max(numbers)), limit_text(spec),
                        spec.get("unit", ""), self.netlist(row), status])
        return table(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Netlist", "Status"], out)

    def corner_cell(self, row, corner):
        spec = self.specs[row]
        if "corners" in spec and corner not in spec["corners"]:
            return ""
        values = self.of(row, corner)
        if not values:
            return NOT_RUN
        numbers = [v.value for v in values]
        if values[0].sample is not None:
            low, high = number(min(numbers)), number(max(numbers))
            return f"{low if low == high else f'{low} to {high}'} ({len(numbers)})"
        if values[0].statistic:
            return " to ".join(number(value) for value in numbers)
        if len(set(numbers)) == 1:
            return number(numbers[0])
        return " / ".join(number(value) for value in numbers)

    def by_corner(self):
        out = []
        for row in [name for name in self.specs if name not in MODEL_ROWS + LOGIC_ROWS]:
            spec = self.specs[row]
            name = ROWS.get(row, (row, ""))[0]
            out.append([name, *(self.corner_cell(row, corner) for corner in CORNERS), limit_text(spec),
                        spec.get("unit", ""), self.bench(row)])
        for label, bench, figure, unit in EXTRAS:
            cells = []
            for corner in CORNERS:
                shown = self.figure(bench, figure, corner)
                if shown is None and self.folders(bench, corner):
                    self.lack(f"{bench}.{figure} at {corner}")
                    shown = NOT_RUN
                cells.append(shown or "")
            out.append([label, *cells, "", unit, bench])
        return table(["Figure", "tt", "slow", "fast", "Limit", "Unit", "Bench"], out)

    def corners(self):
        with open(ROOT / "signoff" / "hoist_wake.limits.toml", "rb") as file:
            found = tomllib.load(file)["corner"]
        return table(["Corner", "MOS", "rppd and cmim", "VDD (V)", "VDDD (V)", "Temperature (C)"],
                     [[c["name"], c["process"], c.get("res", "typ"), number(c["vdd"]), number(c["params"]["vddd"]),
                       number(c["temp"])] for c in found])

    def threshold(self):
        out = []
        # typical and slow samples run again at 125 C with their code held
        passes = [(corner, corner, "threshold", "idle_toggles") for corner in CORNERS]
        passes += [(f"{corner} at 125 C", corner, "threshold_hot", "idle_toggles_hot") for corner in ("tt", "slow")]
        for label, corner, row, toggle_row in passes:
            values = [v.value for v in self.of(row, corner)]
            toggles = [v.value for v in self.of(toggle_row, corner)]
            codes = sorted({int(read_figures(folder).get("trim_code", [-1])[-1])
                            for folder in self.folders("threshold", corner)} - {-1})
            if not values:
                out.append([label] + [NOT_RUN] * 7)
                continue
            sigma = statistics.stdev(values) if len(values) > 1 else 0.0
            out.append([label, len(values), number(min(values)), number(statistics.fmean(values)),
                        number(max(values)), f"{sigma:.3f}", ", ".join(map(str, codes)) or NOT_RUN,
                        number(max(toggles)) if toggles else NOT_RUN])
        return table(["Corner", "Samples", "Lowest (mV)", "Mean (mV)", "Highest (mV)", "Sigma (mV)", "Trim codes",
                      "Idle toggles"], out)

    def timing(self):
        lines = [("Bias settled after release", "startup", "settle_us", 0),
                 ("bgood after release", "startup", "bgood_us", None),
                 ("run after release", "wake", "run_first_us", None),
                 ("blank ends after run", "wake", "blank_after_run_first_us", None),
                 ("First data edge after release, carrier present", "wake", "wake_first_us", None),
                 ("First data edge after a second release following 20 us of power-down", "wake", "wake_second_us",
                  None),
                 ("data low after pd is asserted", "wake", "park_data_low_us", None),
                 ("Bias settled after a 1 ms supply ramp passes 90%", "startup", "settle_us", 1),
                 ("Bias settled after a dip to 1.5 V", "startup", "settle_us", 2)]
        out = []
        for label, bench, name, index in lines:
            cells = []
            for corner in CORNERS:
                folders = self.folders(bench, corner)
                values = read_figures(folders[0]).get(name, []) if folders else []
                if index is not None:
                    values = values[index:index + 1]
                if not values:
                    self.lack(f"{bench}.{name} at {corner}")
                    cells.append(NOT_RUN)
                else:
                    cells.append(number(values[-1]))
            out.append([label, *cells, bench])
        return table(["Event", "tt (us)", "slow (us)", "fast (us)", "Bench"], out)

    def trim(self):
        out = []
        for corner in CORNERS:
            low = self.of("trim_reaches_down", corner)
            high = self.of("trim_reaches_up", corner)
            code = self.figure("bandpass", "trim_code", corner)
            found = self.figure("bandpass", "trim_f0_khz", corner)
            if not low or not high or code is None:
                out.append([corner, NOT_RUN, NOT_RUN, NOT_RUN, NOT_RUN, NOT_RUN, NOT_RUN])
                continue
            exponent = math.log(high[0].value / low[0].value) / math.log(31 / 16)
            step = ((17 + int(code)) / (16 + int(code))) ** exponent - 1 if code.isdigit() else float("nan")
            out.append([corner, number(low[0].value), number(high[0].value), f"{exponent:.3f}", code, found,
                        f"{100 * step:.2f}"])
        return table(["Corner", "f0 at code 0 (kHz)", "f0 at code 15 (kHz)", "Exponent", "Code found",
                      "f0 at that code (kHz)", "Step to the next code (%)"], out)

    def core_table(self):
        report = self.core / "report.json"
        if not report.exists():
            self.lack("the filter core's report.json")
            return table(["Check or figure", "Result"], [["filter core run", NOT_RUN]])
        data = json.loads(report.read_text())
        out = []
        for check in ("drc", "lvs"):
            items = data["checks"].get(check, {}).get("items", [])
            text = "; ".join(item["text"] for item in items if item["name"] == "filter_core") or NOT_RUN
            out.append([check.upper(), f"{data['checks'].get(check, {}).get('status', NOT_RUN)}, {text}"])
        wiring, area = data["figures"].get("filter_core.wiring_fF"), data["figures"].get("filter_core.area_um2")
        out.append(["Wiring capacitance in the extraction", f"{wiring:,.0f} fF" if wiring else NOT_RUN])
        out.append(["Area", f"{area:,.0f} um2" if area else NOT_RUN])
        flat = self.core / "cells" / "filter_core" / "flat.spice"
        out.append(["MOS instances in the extraction", str(mos_count(flat.read_text())) if flat.exists() else NOT_RUN])
        for fault in data["checks"].get("faults", {}).get("items", []):
            out.append([f"Planted fault {fault['name']}", f"{fault['status']}, {fault['text'].split(':')[0]}"])
        out.append(["Verdict", data.get("verdict", NOT_RUN)])
        return table(["Check or figure", "Result"], out)

    def drift(self):
        try:
            record = read_record(self.records / "datasheet_runs.md")
        except RunError as error:
            self.lack(str(error))
            return table(["Process", "Code", "Result"], [["", "", NOT_RUN]]), {}
        out = []
        for process in CORNERS:
            points = {key: value for key, value in record.items() if key[0] == process}
            if not points:
                continue
            f0 = [value[0] for value in points.values()]
            code = next(iter(points))[1]
            if (process, code, 27.0, 3.3) not in points:
                self.lack(f"f0 at 27 C and 3.3 V of {process} in the recorded runs")
                continue
            reference = points[(process, code, 27.0, 3.3)][0]
            temps = [k for k in points if k[3] in (2.7, 3.6)]
            supplies = [k for k in points if k[2] == 27]
            temp_span = 100 * (max(points[k][0] for k in temps) - min(points[k][0] for k in temps)) / reference
            supply_span = 100 * (max(points[k][0] for k in supplies) - min(points[k][0] for k in supplies)) / reference
            out.append([process, code, number(reference), number(min(f0)), number(max(f0)), f"{temp_span:.2f}",
                        f"{supply_span:.2f}"])
        return table(["Process", "Code", "f0 at 27 C, 3.3 V (kHz)", "Lowest (kHz)", "Highest (kHz)",
                      "Spread over -40 to 125 C, 2.7 and 3.6 V (%)", "Spread over 2.7 to 3.6 V at 27 C (%)"], out), record

    def source(self):
        root = self.build.resolve().parent
        try:
            commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                                    text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            commit = None
            self.lack(f"the commit of {root}")
        path = self.receiver / "report.json"
        if not path.exists():
            raise RunError(f"{path} is missing")
        report = json.loads(path.read_text())
        changed = [path for path, digest in report.get("inputs", {}).items()
                   if not (root / path).exists() or hashlib.sha256((root / path).read_bytes()).hexdigest() != digest]
        if changed:
            self.lack(f"the run's inputs that differ from the checkout of {commit}: {', '.join(changed[:5])}")
        kind = ".ci/run" if (self.build / "ci" / "hoist_wake.seconds").exists() else "signoff run"
        finished = datetime.fromtimestamp((self.receiver / "report.json").stat().st_mtime, timezone.utc)
        core = json.loads((self.core / "report.json").read_text()).get("verdict") if (self.core / "report.json").exists() \
            else NOT_RUN
        return (f"the {kind} of commit {commit or 'unknown'}, which finished at {finished:%Y-%m-%d %H:%M} UTC and ran "
                f"`signoff run signoff/hoist_wake.toml` (verdict {report.get('verdict')}) and "
                f"`signoff run signoff/filter_core.toml` (verdict {core})"), commit

    def provenance(self, name):
        try:
            return provenance(self.records / name)
        except RunError as error:
            self.lack(str(error))
            return NOT_RUN

    def bandpass_curves(self):
        """{corner: [(vdd, code, frequency, |bp|)]} from the ac files of the bandpass runs at the trimmed code."""
        found = {}
        for corner in CORNERS:
            for folder in self.folders("bandpass", corner):
                code = read_figures(folder).get("trim_code")
                path = folder / f"corner_{int(code[-1])}" if code else None
                if path is None or not path.exists():
                    self.lack(f"the bandpass response in {folder.relative_to(self.build)}")
                    continue
                try:
                    data = numpy.loadtxt(path, skiprows=1)
                except ValueError:
                    raise RunError(f"{path} can't be read") from None
                if data.ndim != 2 or data.shape[1] != 9:
                    raise RunError(f"{path} holds no band-pass response")
                vdd = float(folder.name.split("vdd_")[-1])
                found.setdefault(corner, []).append((vdd, int(code[-1]), data[:, 0], numpy.hypot(data[:, 1], data[:, 2])))
        return found

    def pattern_data(self):
        found = {}
        for corner in CORNERS:
            folders = self.folders("pattern", corner)
            path = folders[0] / "pattern.txt" if folders else None
            if path is None or not path.exists():
                self.lack(f"pattern.txt at {corner}")
                continue
            data = numpy.loadtxt(path)
            if data.ndim != 2 or data.shape[1] < 2:
                raise RunError(f"{path} holds no waveform")
            found[corner] = data[:, 0], data[:, 1]
        return found


def plots(sheet, folder, record, note):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    colours = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    metadata = {"Software": "doc/datasheet.py", "Description": note}
    written = []

    def save(figure, name):
        path = folder / name
        figure.tight_layout()
        figure.savefig(path, dpi=110, metadata=metadata)
        pyplot.close(figure)
        written.append(path)

    curves = sheet.bandpass_curves()
    figure, axis = pyplot.subplots(figsize=(6.4, 3.4))
    for corner, sweeps in curves.items():
        for vdd, code, frequency, magnitude in sweeps:
            keep = (frequency >= 30e3) & (frequency <= 1e6)
            axis.semilogx(frequency[keep] / 1e3, 20 * numpy.log10(magnitude[keep]), color=colours[corner],
                          linestyle="-" if vdd < 3 else "--", label=f"{corner}, code {code}, {vdd:g} V")
    axis.axvline(125, color="grey", linewidth=0.6)
    axis.axvline(250, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xticks([30, 50, 100, 125, 200, 250, 500, 1000], ["30", "50", "100", "125", "200", "250", "500", "1000"])
    axis.minorticks_off()
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("BP over coil voltage (dB)")
    axis.set_ylim(-40, 5)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "bandpass_response.png")

    if record:
        figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
        for process in CORNERS:
            points = {key: value for key, value in record.items() if key[0] == process}
            for vdd, style in ((2.7, "-"), (3.6, "--")):
                line = sorted((key[2], value[0]) for key, value in points.items() if key[3] == vdd)
                if line:
                    left.plot(*zip(*line), style, marker="o", markersize=2.5, color=colours[process],
                              label=f"{process}, {vdd:g} V")
            line = sorted((key[3], value[0]) for key, value in points.items() if key[2] == 27)
            if line:
                right.plot(*zip(*line), marker="o", markersize=2.5, color=colours[process], label=process)
        for axis in (left, right):
            for edge in (115, 135):
                axis.axhline(edge, color="grey", linewidth=0.6, linestyle=":")
            axis.axhline(125, color="grey", linewidth=0.6)
        left.set_xlabel("temperature (C)")
        left.set_ylabel("f0 after trim (kHz)")
        right.set_xlabel("VDD at 27 C (V)")
        left.legend(fontsize=7)
        save(figure, "f0_after_trim.png")

    try:
        trace = read_trace(sheet.records / "pattern_trace.csv")
    except RunError as error:
        sheet.lack(str(error))
        trace = None
    data = sheet.pattern_data()
    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 4.6), sharex=True)
    if trace is not None:
        axes[0].fill_between(trace[:, 0], trace[:, 1], trace[:, 2], color="tab:blue", linewidth=0)
        axes[1].plot(trace[:, 0], trace[:, 3], color="tab:blue", label="env")
        axes[1].plot(trace[:, 0], trace[:, 4], color="black", linewidth=0.8, label="ith")
        axes[1].legend(fontsize=7, loc="upper right")
    axes[0].set_ylabel("coil (mV)")
    axes[1].set_ylabel("envelope (mV)")
    for shift, (corner, (time, level)) in enumerate(data.items()):
        axes[2].plot(time * 1e6, level + 1.5 * shift, color=colours[corner], label=corner)
    axes[2].set_yticks([])
    axes[2].set_ylim(-0.3, 5.4)
    axes[2].set_ylabel("data")
    axes[2].legend(fontsize=7, loc="upper right", ncol=3)
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(0, 1275)
    for start in range(9):
        for axis in axes:
            axis.axvline(150 + 125 * start, color="grey", linewidth=0.4, linestyle=":")
    save(figure, "pattern_waveform.png")

    figure, axis = pyplot.subplots(figsize=(6.4, 2.8))
    for corner in CORNERS:
        values = sheet.of("threshold", corner)
        if values:
            axis.plot([v.sample for v in values], [v.value for v in values], "o", markersize=3, color=colours[corner],
                      label=corner)
        values = sheet.of("threshold_hot", corner)
        if values:
            axis.plot([v.sample for v in values], [v.value for v in values], "^", markersize=3, color=colours[corner],
                      label=f"{corner} at 125 C")
    for edge in (2, 6):
        axis.axhline(edge, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("threshold at the coil (mV peak)")
    axis.set_ylim(0, 7)
    axis.set_xticks(range(1, 21))
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    save(figure, "threshold_mismatch.png")
    return written


def fill(template, parts):
    def replace(match):
        key = match[1]
        if key not in parts:
            raise RunError(f"the template names an unknown part {key}")
        return parts[key]
    return re.sub(r"\{\{ *(\w+) *\}\}", replace, template)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build",
                        help="build tree of the sign-off run, holding signoff/hoist_wake and signoff/filter_core")
    parser.add_argument("--records", type=Path, default=ROOT / "runs", help="folder of the recorded runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--no-plots", action="store_true")
    arguments = parser.parse_args()

    try:
        sheet = Sheet(arguments.build, arguments.records)
        source, commit = sheet.source()
        drift, record = sheet.drift()
        parts = {
            "source": source,
            "record": sheet.provenance("datasheet_runs.md"),
            "trace": sheet.provenance("pattern_trace.csv"),
            "corners": sheet.corners(),
            "characteristics": sheet.rows([name for name in sheet.specs if name not in MODEL_ROWS + LOGIC_ROWS]),
            "by_corner": sheet.by_corner(),
            "threshold": sheet.threshold(),
            "timing": sheet.timing(),
            "trim": sheet.trim(),
            "drift": drift,
            "core": sheet.core_table(),
            "model": sheet.rows([name for name in MODEL_ROWS if name in sheet.specs]),
            "logic": sheet.rows([name for name in LOGIC_ROWS if name in sheet.specs]),
        }
        template = (ROOT / "doc" / "datasheet.in.md").read_text()
        note = f"generated by doc/datasheet.py from {source}"
        if not arguments.no_plots:
            plots(sheet, arguments.out, record, note)
        text = fill(template, parts)
    except RunError as error:
        sys.exit(f"datasheet: {error}")

    heading = (f"<!-- generated by doc/datasheet.py from doc/datasheet.in.md and the sign-off run of commit "
               f"{commit or 'unknown'}; edit the template, not this file -->\n")
    (arguments.out / "datasheet.md").write_text(heading + text)
    for note in sheet.notes:
        print(f"datasheet: {note}", file=sys.stderr)
    if sheet.missing:
        print("datasheet: not run: " + "; ".join(sheet.missing), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
