#!/usr/bin/env python3
"""Stability bench: loop gain of the VCM follower in the receiver and of the rectifier's input loop and servo."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bandpass import read  # noqa: E402
from measure import loop  # noqa: E402

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")

# the follower's inn pin taken out of the bias and the receiver as follower_inn, beside vcm
FOLLOWER_PIN = "xbuffer middle_tap vcm vcm buffer_bias vdd vss pd pdb vcmbuf"
RECEIVER_BIAS = "ibs ith vcm bgood bias"
DRIVEN = "data vdd vddd 0 receiver"

# the whole receiver with its coil, no carrier, pd low and listening at the trimmed code; the loop opened between
# vcm (a) and the follower's inn pin (b) by a series source, and a current injected into vcm
FOLLOWER = """* vcm follower loop in the receiver
.include "{header}"
.include "{netlist}"
.include "{root}/ip/pdnet.spice"
.include follower_open.spice
.include "{root}/benches/coil.spice"
.param release_run=10u park_again=1
{drive}
vmod modulation 0 0
vinject follower_inn vcm 0 ac 0
iinject 0 vcm 0 ac 0
.include "{root}/benches/trim_search.inc"
.control
if trim_ok = 1
  alter vpd dc = 0
  alter vac acmag = 0
  save v(vcm) v(follower_inn) i(vinject) v(xrx.pd)
  op
  let pd_v = v(xrx.pd)
  let vcm_v = v(vcm)
  echo pd_v = $&pd_v
  echo vcm_v = $&vcm_v
  set wr_singlescale
  set wr_vecnames
  alter vinject acmag = 1
  ac dec 40 10 100meg
  wrdata voltage_run v(vcm) v(follower_inn)
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 10 100meg
  wrdata current_run v(vcm) i(vinject)
end
.endc
.end
"""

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


def subcircuit(text, name):
    """(ports, body) of the subcircuit name in text."""
    found = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise SystemExit(f"the netlist holds no {name} subcircuit")
    return found[1].strip(), found[2]


def opened(netlist):
    """The rectifier subcircuit of the netlist as rectifier_open, with the broken gates on two more ports."""
    ports, body = subcircuit(netlist, "rectifier")
    for device, port in BREAKS.items():
        pattern = re.compile(rf"(?m)^({device} \S+ )(\S+)( )")
        if len(pattern.findall(body)) != 1:
            raise SystemExit(f"the rectifier holds no single device {device}")
        body = pattern.sub(rf"\g<1>{port}\3", body)
    return f".subckt rectifier_open {ports} {' '.join(BREAKS.values())} s{body}.ends rectifier_open\n"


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


def replaced(text, old, new, what):
    if text.count(old) != 1:
        raise SystemExit(f"{what} holds '{old}' {text.count(old)} times, not once")
    return text.replace(old, new)


def follower_open():
    """bias_open and receiver_open: the bias and the receiver with the follower's inn pin on a port of its own."""
    ports, body = subcircuit((ROOT / "ip" / "bias.spice").read_text(), "bias")
    body = replaced(body, FOLLOWER_PIN, FOLLOWER_PIN.replace("vcm vcm", "follower_inn vcm"), "ip/bias.spice")
    text = f".subckt bias_open {ports} follower_inn{body}.ends bias_open\n"
    ports, body = subcircuit((ROOT / "ip" / "receiver.spice").read_text(), "receiver")
    body = replaced(body, RECEIVER_BIAS, RECEIVER_BIAS.replace(" bias", " follower_inn bias_open"), "ip/receiver.spice")
    return text + f".subckt receiver_open {ports} vcm follower_inn{body}.ends receiver_open\n"


def follower(folder, header, netlist):
    """Phase margin of the vcm follower's loop in the receiver; prints its figures and vcm's output impedance."""
    (folder / "follower_open.spice").write_text(follower_open())
    drive = (ROOT / "benches" / "receiver_drive.inc").read_text()
    drive = replaced(drive, ".include drive.inc", f".include \"{ROOT}/benches/drive.inc\"", "receiver_drive.inc")
    drive = replaced(drive, ".include search_nodeset.inc", f".include \"{ROOT}/benches/search_nodeset.inc\"",
                     "receiver_drive.inc")
    drive = replaced(drive, DRIVEN, DRIVEN.replace(" receiver", " vcm follower_inn receiver_open"),
                     "receiver_drive.inc")
    drive = replaced(drive, 'set trim_vcm = "xrx.vcm"', 'set trim_vcm = "vcm"', "receiver_drive.inc")
    figures = ngspice(folder, "follower", FOLLOWER.format(header=header, netlist=netlist, root=ROOT, drive=drive))
    if number(figures, "trim_code", "follower") < 0:
        raise SystemExit("the trim search in the follower run found no code")
    if number(figures, "pd_v", "follower") > 0.1:
        raise SystemExit("the follower's loop was measured with pd high")
    voltage = read(folder / "voltage_run", 5)
    current = read(folder / "current_run", 5)
    frequency = voltage[:, 0]
    if not numpy.allclose(current[:, 0], frequency, rtol=1e-9):
        raise SystemExit("the voltage and current runs were swept at different frequencies")
    va = voltage[:, 1] + 1j * voltage[:, 2]
    vb = voltage[:, 3] + 1j * voltage[:, 4]
    # the source's current flows from b into it, and out of it into vcm with the injected 1 A
    ib = -(current[:, 3] + 1j * current[:, 4])
    ia = 1 - ib
    try:
        gain = loop.double_injection(va, vb, ia, ib)
        margin, unity = loop.phase_margin(frequency, gain)
        impedance = loop.at_frequency(frequency, current[:, 1] + 1j * current[:, 2], 125e3)
    except loop.LoopError as error:
        raise SystemExit(f"follower loop: {error}")
    print(f"trim_code = {number(figures, 'trim_code', 'follower'):.0f}")
    print(f"vcm_v = {number(figures, 'vcm_v', 'follower'):.4f}")
    print(f"vcm_follower_margin_deg = {margin:.2f}")
    print(f"vcm_follower_unity_khz = {unity / 1e3:.2f}")
    print(f"vcm_follower_dc_gain_db = {20 * numpy.log10(abs(gain[0])):.2f}")
    print(f"vcm_zout_ohm = {impedance:.2f}")
    return margin


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cells = Path(netlist).read_text()
    (folder / "rectifier_open.spice").write_text(opened(cells))
    start = f".include \"{header}\"\n.include \"{netlist}\"\n.include \"{ROOT}/ip/bias.spice\"\n"


    margins = {"vcm_follower": follower(folder, header, netlist)}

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
