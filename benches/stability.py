#!/usr/bin/env python3
"""Stability bench: loop gain of the VCM follower and of the rectifier's input loop and servo."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")

# rectifier with two gates taken out to ports (the input loop's sense device and the servo pair's gate), and the
# servo capacitor's node s as a third port
BREAKS = {"xma2": "sense", "xmsa": "servo"}

RECTIFIER = """
vsupply vdd 0 {{vdd}}
rpd 0 pd 10k
rpdb vdd pdb 10k
xbias 0 0 0 vdd vdd 0 pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood bias
xload_ib1_1 ib1_1 ib1_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib1_2 ib1_2 ib1_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib1_3 ib1_3 ib1_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib2_1 ib2_1 ib2_1 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib2_2 ib2_2 ib2_2 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ib2_3 ib2_3 ib2_3 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ibs ibs ibs 0 0 sg13_hv_nmos w=2u l=4u ng=1
xload_ith ith ith 0 0 sg13_hv_nmos w=2u l=4u ng=1

* output impedance of the filter's o+ stage and the wire, and a dc current through the followers
rsource in vcm 5meg
csource in vcm 0.2p
xwire_in in 0 cparasitic c=25f
iload vcm in dc {{load}}
xwire_env out 0 cparasitic c=15f
renvelope out 0 2.6meg
cenvelope out 0 3.9p

xrectifier in out ibr vcm vdd 0 pd sense servo hold rectifier_open
{loop}

.control
save v(probe) v(return)
ac dec 40 100 1g
let gain = -v(return) / v(probe)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
let margin = -1000
let crossing = 0
let unity = 0
meas ac unity when gain_db = 0 fall = 1
if unity > 0
  meas ac phase_unity find phase at = unity
  let margin = 180 + phase_unity
  let crossing = unity / 1k
  while margin > 180
    let margin = margin - 360
  end
  while margin < -180
    let margin = margin + 360
  end
end
let gain_low = gain_db[0]
echo margin = $&margin
echo crossing = $&crossing
echo low_gain = $&gain_low
.endc
"""

# the input loop opens at the sense gate; the servo is held at zero correction so that a dc current flows
INPUT_LOOP = """
vservo servo vcm 0
lbreak in sense 1g
cinject sense inject 1
vinject inject 0 dc 0 ac 1
bprobe probe 0 v = v(sense)
breturn return 0 v = v(in)
"""

# the servo loop opens at its own gate; the input loop is closed
SERVO_LOOP = """
vsense sense in 0
lbreak hold servo 1g
cinject servo inject 1
vinject inject 0 dc 0 ac 1
bprobe probe 0 v = v(servo)
breturn return 0 v = v(hold)
"""

CASES = [("input_idle", INPUT_LOOP, 0.0), ("input_sourcing", INPUT_LOOP, 400e-9),
         ("input_sinking", INPUT_LOOP, -400e-9), ("servo", SERVO_LOOP, 0.0)]


def opened(netlist):
    """The rectifier subcircuit of the netlist as rectifier_open, with the broken gates on two more ports."""
    found = re.search(r"(?ms)^\.subckt rectifier (.*?)$(.*?)^\.ends\b", netlist)
    if not found:
        raise SystemExit("the netlist holds no rectifier subcircuit")
    body = found[2]
    for device, port in BREAKS.items():
        pattern = re.compile(rf"(?m)^({device} \S+ )(\S+)( )")
        if len(pattern.findall(body)) != 1:
            raise SystemExit(f"the rectifier holds no single device {device}")
        body = pattern.sub(rf"\g<1>{port}\3", body)
    return f".subckt rectifier_open {found[1].strip()} {' '.join(BREAKS.values())} s{body}.ends rectifier_open\n"


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # a loop gain that never crosses 0 dB fails its measure and prints no margin, which is judged below
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) and not line.startswith("Error: measure")]
    if done.returncode or bad:
        raise SystemExit(f"ngspice failed on {name}: {bad[:3] or done.returncode}")
    return dict(FIGURE.findall(log))


def number(figures, name, deck):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        raise SystemExit(f"{deck} printed no {name}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cells = Path(netlist).read_text()
    (folder / "rectifier_open.spice").write_text(opened(cells))
    start = f".include \"{header}\"\n.include \"{netlist}\"\n.include \"{ROOT}/ip/bias.spice\"\n"

    follower = (ROOT / "benches" / "stability.sp").read_text()
    follower = re.sub(r"(?m)^\.include \.\./ip/(bias|vcmbuf)\.spice\n", "", follower)
    title, rest = follower.split("\n", 1)
    figures = ngspice(folder, "follower", f"{title}\n{start}{rest}")
    margins = {"vcm_follower": number(figures, "phase_margin_deg", "follower")}
    print(f"vcm_follower_margin_deg = {margins['vcm_follower']:.2f}")
    print(f"vcm_follower_unity_khz = {number(figures, 'unity_gain_khz', 'follower'):.2f}")
    print(f"vcm_zout_ohm = {number(figures, 'vcm_zout_ohm', 'follower'):.2f}")

    for name, loop, load in CASES:
        text = f"* rectifier {name} loop gain\n{start}.include rectifier_open.spice\n"
        text += RECTIFIER.format(loop=loop).replace("{load}", f"{load:g}") + ".end\n"
        figures = ngspice(folder, name, text)
        margins[name] = number(figures, "margin", name)
        print(f"{name}_margin_deg = {margins[name]:.2f}")
        print(f"{name}_crossing_khz = {number(figures, 'crossing', name):.2f}")
        print(f"{name}_dc_gain_db = {number(figures, 'low_gain', name):.2f}")

    print(f"phase_margin_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    main()
