#!/usr/bin/env python3
"""Idle release with 6 mV in series with the y1 gate of D2's X pair, both signs: data edges after blank."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
OFFSET_MV = 6
STOP_US = 450
BLOCKS = ["bias", "pdnet", "filter_core", "dvcccta", "vcmbuf", "rectifier", "slicer", "levelshift"]

DECK = """* idle release with {offset} mV on a D2 input
.include "{header}"
.include "{netlist}"
{includes}
.include "{copies}"
.param release_run=250u park_again=1
.include "{root}/benches/drive.inc"
xrx inp inn pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 data vdd vddd 0 receiver_offset
xcoil inp inn emf_top coil
vac emf_top emf_ac dc 0 ac 1
bemf emf_ac inn v = {{emf}} * sin(2 * pi * 125k * time) * v(modulation)
xdata_load data 0 cparasitic c=10f
vmod modulation 0 dc 1
.control
set trim_bp = "xrx.bp"
set trim_vcm = "xrx.vcm"
.endc
.include "{root}/benches/trim_search.inc"
.control
set wr_singlescale
set wr_vecnames
if trim_ok = 1
  alterparam emf = 0
  reset
  save v(data) v(xrx.blank)
  tran 0.1u {stop}u 0 0.1u
  wrdata idle_{name}.txt v(data) v(xrx.blank)
end
.endc
.end
"""


def renamed(text, subcircuit, new):
    found = re.search(rf"(?ms)^\.subckt {subcircuit} .*?^\.ends[^\n]*\n", text)
    if not found:
        raise SystemExit(f"no subcircuit {subcircuit}")
    block = found.group(0)
    return re.sub(rf"(?m)^\.subckt {subcircuit} ", f".subckt {new} ", block)


def copies(folder, offset):
    cells = (ROOT / "ip" / "dvcccta.spice").read_text()
    conveyor = renamed(cells, "conveyor", "conveyor_offset")
    pair = re.compile(r"(?m)^(xm5 xleft) y1 (xtail .*)$")
    if len(pair.findall(conveyor)) != 1:
        raise SystemExit("the y1 device xm5 of the conveyor was not found exactly once")
    conveyor = pair.sub(rf"\1 y1_offset \2\nvoffset y1_offset y1 {offset}m", conveyor)
    wrapper = renamed(cells, "dvcccta", "dvcccta_offset")
    inner = re.compile(r"(?m)^(xcore .*) conveyor$")
    if len(inner.findall(wrapper)) != 1:
        raise SystemExit("the conveyor of the dvcccta wrapper was not found exactly once")
    conveyor += inner.sub(r"\1 conveyor_offset", wrapper)
    core = renamed((ROOT / "ip" / "filter_core.spice").read_text(), "filter_core", "filter_core_offset")
    second = re.compile(r"(?m)^(xd2 .*) dvcccta$")
    if len(second.findall(core)) != 1:
        raise SystemExit("D2 of the filter core was not found exactly once")
    core = second.sub(r"\1 dvcccta_offset", core)
    receiver = renamed((ROOT / "ip" / "receiver.spice").read_text(), "receiver", "receiver_offset")
    if len(re.findall(r"(?m)^xfilter .* filter_core$", receiver)) != 1:
        raise SystemExit("the filter of the receiver was not found exactly once")
    receiver = re.sub(r"(?m)^(xfilter .*) filter_core$", r"\1 filter_core_offset", receiver)
    path = folder / f"offset_{offset}.spice"
    path.write_text(conveyor + core + receiver)
    return path


def edges_after_blank(path):
    if not path.exists():
        raise SystemExit(f"{path.name} was not written")
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or data[-1, 0] < 0.99 * STOP_US * 1e-6:
        raise SystemExit(f"{path.name} is short or garbled")
    time, level, blank = data[:, 0], data[:, 1], data[:, 2]
    high = 0.5 * level.max() if level.max() > 0.3 else 0.6
    ends = numpy.flatnonzero((blank[:-1] > 0.6) & (blank[1:] <= 0.6))
    if len(ends) == 0:
        raise SystemExit(f"blank never ends in {path.name}")
    after = time > time[ends[-1] + 1]
    state = level[after] > high
    return int(numpy.count_nonzero(state[1:] & ~state[:-1]) + state[0]), float(time[ends[-1] + 1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    present = Path(netlist).read_text()
    files = ["benches/coil.spice"] + [f"ip/{name}.spice" for name in BLOCKS
                                      if not re.search(rf"(?m)^\.subckt {name} ", present)]
    includes = "\n".join(f'.include "{ROOT / name}"' for name in files)
    worst = 0
    for sign, offset in (("plus", OFFSET_MV), ("minus", -OFFSET_MV)):
        deck = folder / f"offset_{sign}.sp"
        deck.write_text(DECK.format(offset=offset, header=header, netlist=netlist, includes=includes, root=ROOT,
                                    copies=copies(folder, offset), stop=STOP_US, name=sign))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / f"offset_{sign}.log").write_text(done.stdout + done.stderr)
        if done.returncode or "timestep too small" in done.stdout + done.stderr:
            raise SystemExit(f"ngspice failed on {deck.name}")
        codes = re.findall(r"(?m)^trim_code = (\S+)", done.stdout)
        if not codes:
            raise SystemExit(f"{deck.name} printed no trim code")
        edges, blank_end = edges_after_blank(folder / f"idle_{sign}.txt")
        print(f"trim_code_{sign} = {float(codes[-1]):g}")
        print(f"blank_end_{sign}_us = {blank_end * 1e6:.2f}")
        print(f"edges_after_blank_{sign} = {edges}")
        worst = max(worst, edges)
    print(f"edges_after_blank = {worst}")


if __name__ == "__main__":
    main()
