#!/usr/bin/env python3
"""Plain operating point of the whole receiver with pd low at 27 C and 3.3 V, at every trim code, and how ngspice found it."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
# the filter core, the vcm follower and the level shifters arrive in $SIGNOFF_NETLIST
INCLUDES = ["bias", "pdnet", "rectifier", "slicer", "receiver"]

# ngspice writes its notes to stderr and the echoes to stdout, so each code gets its own run to keep them apart.
# The fallback is the trim search's own, so a fallback lands where the search would, and is still judged one.
# A two-step fallback took about 6 minutes a failed code at tt, against 2.5 to 3.5 for this one.
DECK = """* receiver operating point at trim code {code}
.include "{header}"
.include "{netlist}"
{includes}
.include "{root}/benches/coil.spice"
.param code={code}
.param bit0={{code-2*floor(code/2)}} bit1={{floor(code/2)-2*floor(code/4)}}
.param bit2={{floor(code/4)-2*floor(code/8)}} bit3={{floor(code/8)}}

vsup vdd 0 3.3
vlogic vddd 0 1.2
vpd pd_source 0 0
rpd pd_source pd_lv 10k
vtrim0 trim_source0 0 {{bit0*1.2}}
vtrim1 trim_source1 0 {{bit1*1.2}}
vtrim2 trim_source2 0 {{bit2*1.2}}
vtrim3 trim_source3 0 {{bit3*1.2}}
rtrim0 trim_source0 trim_lv0 10k
rtrim1 trim_source1 trim_lv1 10k
rtrim2 trim_source2 trim_lv2 10k
rtrim3 trim_source3 trim_lv3 10k

xrx inp inn pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 data vdd vddd 0 receiver
xcoil inp inn inn coil
xdata_load data 0 cparasitic c=10f

.control
optran 1 1 1 20n 80u 10u
option temp = 27
op
let bgood_fraction = v(xrx.bgood) / v(vdd)
let run_fraction = v(xrx.run) / v(vdd)
let vcm_fraction = v(xrx.vcm) / v(vdd)
let supply_ua = -i(vsup) * 1e6
echo op_state = {code} $&bgood_fraction $&run_fraction $&vcm_fraction $&supply_ua
.endc
.end
"""

# notes that ngspice prints on its way to an operating point, in the order it tries them
METHODS = [("transient", "Transient op started"), ("source", "Starting source stepping"),
           ("true gmin", "Starting true gmin stepping"), ("dynamic gmin", "Starting dynamic gmin stepping")]
FAILED = re.compile(r"(?i)(transient op failed|no convergence|iteration limit reached|singular matrix|timestep too small|aborted)")
STATE = re.compile(r"(?m)^op_state = (\d+) (\S+) (\S+) (\S+) (\S+)\s*$")


def classify(section):
    """How one code's operating point was reached: newton, a stepping method, transient, or failed."""
    if FAILED.search(section) or "Transient op finished successfully" not in section and "Transient op started" in section:
        return "failed"
    for method, note in METHODS:
        if note in section:
            return method
    return "newton"


def active(bgood, run, vcm):
    return bgood > 0.9 and run > 0.9 and 0.45 < vcm < 0.55


def parse(log, code):
    """(method, bgood, run, vcm, supply_ua) of one code's run; a run without its state is failed."""
    failed = ("failed", float("nan"), float("nan"), float("nan"), float("nan"))
    state = STATE.search(log)
    if not state or int(state.group(1)) != code:
        return failed
    try:
        values = [float(value) for value in state.groups()[1:]]
    except ValueError:
        return failed
    return (classify(log), *values)


def summary(found):
    """Counts of codes whose operating point is a DC solution in the active state, and of fallbacks or failures."""
    dc = [code for code, (method, *_) in found.items() if method not in ("transient", "failed")]
    good = [code for code in dc if active(*found[code][1:4])]
    return len(good), len(found) - len(dc)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    includes = "\n".join(f'.include "{ROOT}/ip/{name}.spice"' for name in INCLUDES)
    found = {}
    for code in CODES:
        deck = folder / f"receiver_op_{code}.sp"
        deck.write_text(DECK.format(code=code, header=header, netlist=netlist, includes=includes, root=ROOT))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"receiver_op_{code}.log").write_text(log)
        found[code] = parse(log, code)
        method, bgood, run, vcm, supply = found[code]
        print(f"code {code:2d}: {method}, bgood {bgood:.3f}, run {run:.3f}, vcm {vcm:.3f} VDD, {supply:.2f} uA", flush=True)
    good, fallbacks = summary(found)
    print(f"op_active_codes = {good}")
    print(f"op_fallback_codes = {fallbacks}")


if __name__ == "__main__":
    main()
