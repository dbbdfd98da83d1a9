#!/usr/bin/env python3
"""Bandpass bench: trim search at 27 C and 3.3 V, then f0 and Q at the corner from the LP, BP and HP responses."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import biquad  # noqa: E402

RESET_CODE = 8
CODES = range(16)

# the filter core, the vcm follower and the level shifters arrive in $SIGNOFF_NETLIST
INCLUDES = ["bias", "pdnet"]

# pd held low and the trim pins driven from the code, through the pins' source resistance and load
DRIVE = """
vpd pd_source 0 0
rpd pd_source pd_lv 10k
vtrim0 trim_source0 0 {{bit0*vlogic}}
vtrim1 trim_source1 0 {{bit1*vlogic}}
vtrim2 trim_source2 0 {{bit2*vlogic}}
vtrim3 trim_source3 0 {{bit3*vlogic}}
rtrim0 trim_source0 trim_lv0 10k
rtrim1 trim_source1 trim_lv1 10k
rtrim2 trim_source2 trim_lv2 10k
rtrim3 trim_source3 trim_lv3 10k
xload_pd pd_lv 0 cparasitic c=50f
xload_trim0 trim_lv0 0 cparasitic c=50f
xload_trim1 trim_lv1 0 cparasitic c=50f
xload_trim2 trim_lv2 0 cparasitic c=50f
xload_trim3 trim_lv3 0 cparasitic c=50f

xpdnet pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 bgood vdd vddd 0 pd pdb trim0 trim1 trim2 trim3 run hold pdnet
xbias trim0 trim1 trim2 trim3 vdd 0 pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood bias
"""

CIRCUIT = """
.param search=1 code={code}
.param vsup={{search*3.3+(1-search)*vdd}}
.param vlogic={{search*1.2+(1-search)*vddd}}
.param bit0={{code-2*floor(code/2)}} bit1={{floor(code/2)-2*floor(code/4)}}
.param bit2={{floor(code/4)-2*floor(code/8)}} bit3={{floor(code/8)}}

vsup vdd 0 {{vsup}}
vlogic vddd 0 {{vlogic}}
""" + DRIVE + """xfilter inp inn vcm bp lp hp iop ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 vdd 0 pd run filter_core

* differential drive through 100 Ohm each side, centred on vcm
ein drive 0 vcm 0 1
vin_p inp_source drive dc 0 ac 0.5
vin_n drive inn_source dc 0 ac 0.5
rin_p inp_source inp 100
rin_n inn_source inn 100

* test outputs back to vcm through ammeters, iop into a stand-in for the rectifier input
vlp lp vcm 0
vhp hp vcm 0
viop iop vcm 0

* slicer and rectifier loads of the bias
xloadr ibr ibr 0 0 sg13_hv_nmos w=2u l=4u
xloads ibs ibs 0 0 sg13_hv_nmos w=2u l=4u
xloadt ith ith 0 0 sg13_hv_nmos w=2u l=4u
"""

# the search runs on the whole receiver with its coil, as in every bench that drives the receiver, so that all of
# them choose the same code; the rectifier, slicer and receiver netlists are included beside the cells
RECEIVER = ["bias", "pdnet", "rectifier", "slicer", "receiver"]
SEARCH = """
.param release_run=10u park_again=1
.include "{root}/benches/coil.spice"
.include "{root}/benches/receiver_drive.inc"
vmod modulation 0 0
.include "{root}/benches/trim_search.inc"
.control
set wr_singlescale
set wr_vecnames
foreach code 0 15
  alterparam search = 1
  alterparam code = $code
  reset
  option temp = 27
  save v(xrx.bp) v(xrx.vcm) v(inp) v(inn)
  ac dec 500 30k 480k
  wrdata reach_$code mag((v(xrx.bp) - v(xrx.vcm)) / (v(inp) - v(inn)))
end
.endc
"""

# ngspice's own transient fallback of 10 us left vcm and bgood low in a slow mismatch sample of the core, so a
# failed newton falls back to the trim search's 80 us
FALLBACK = "optran 1 1 1 20n 80u 10u\n"

CORNER = """
.control
{fallback}set wr_singlescale
set wr_vecnames
foreach code {codes}
  alterparam search = 0
  alterparam code = $code
  reset
  save v(bp) v(inp) v(inn) v(xfilter.lowpass) i(vlp) i(vhp)
  ac dec 200 10k 10meg
  let vin = v(inp) - v(inn)
  wrdata corner_$code real(v(bp) / vin) imag(v(bp) / vin) real(v(xfilter.lowpass) / vin) imag(v(xfilter.lowpass) / vin) real(i(vhp) / vin) imag(i(vhp) / vin) real(i(vlp) / vin) imag(i(vlp) / vin)
end
.endc
"""


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or bad:
        raise SystemExit(f"ngspice failed on {name}: {bad[:3] or done.returncode}")


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    if not found:
        raise SystemExit(f"the search printed no {name}")
    return float(found[-1])


def read(path, columns):
    if not path.exists():
        raise SystemExit(f"{path.name} was not written")
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns:
        raise SystemExit(f"{path.name} has {data.shape} values, not {columns} columns")
    return data


def deck(title, header, netlist, body, code, includes=INCLUDES, circuit=CIRCUIT):
    cells = "".join(f".include \"{ROOT}/ip/{name}.spice\"\n" for name in includes)
    return f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n{cells}{circuit.format(code=code)}{body}\n.end\n"


CONTINUATION = """
.control
set filetype = ascii
alterparam search = 0
reset
dc vsup {start} {stop} {step}
write continuation.raw
.endc
"""

POWER_UP = """
.control
set filetype = ascii
alterparam search = 0
reset
tran 20n 80u 0 100n uic
write power_up.raw
.endc
"""


def last_point(path):
    """{node: volts} at the last point of an ascii raw file, inner nodes of the device models left out."""
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] if line.split()[2] == "voltage" else "" for line in lines[start:start + count]]
    values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
    if len(values) % count:
        raise SystemExit(f"{path.name} holds {len(values)} values for {count} variables")
    final = [float(value) for value in values[-count:]]
    return {name[2:-1]: value for name, value in zip(names, final)
            if name.startswith("v(") and "#" not in name and name != "v(v-sweep)"}


def ramped(text):
    """The circuit with its supplies and trim lines ramped up from zero over 10 us, for the power-up transient."""
    for source in ("vsup vdd 0 {vsup}", "vlogic vddd 0 {vlogic}",
                   *(f"vtrim{bit} trim_source{bit} 0 {{bit{bit}*vlogic}}" for bit in range(4))):
        if text.count(source + "\n") != 1:
            raise SystemExit(f"the source line '{source}' of the circuit was not found once")
        name, plus, minus, value = source.split(" ")
        text = text.replace(source + "\n", f"{name} {plus} {minus} pwl(0 0 10u {value})\n")
    return text


def continuation(folder, header, netlist, code, includes):
    """.nodeset lines from a dc sweep of the supply up from 2.7 V to the corner's vdd, or else from a power-up.
    newton from the bare netlist fails at ss, -40 C and 3.6 V, while the sweep from 2.7 V holds the solution
    at every step, so the corner's operating point starts from the end of the sweep. where newton misses the
    sweep's first point too, ngspice's transient fallback leaves vcm and bgood low, so the nodes come from the
    end of an 80 us power-up transient instead."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    start = min(2.7, vdd)
    steps = max(1, round((vdd - start) / 0.05))
    body = CONTINUATION.format(start=start, stop=vdd, step=(vdd - start) / steps if vdd > start else 0.1)
    try:
        ngspice(folder, "continuation", deck("supply continuation", header, netlist, body, code, includes))
        if "Transient op" in (folder / "continuation.log").read_text():
            raise SystemExit("its first point fell back to the transient operating point")
        found = last_point(folder / "continuation.raw")
    except SystemExit:
        # the sweep's own messages stay in continuation.log, because the figures come from the power-up alone
        print("continuation: the supply sweep gave no operating point (continuation.log); the nodes come from a "
              "power-up transient", file=sys.stderr)
        try:
            ngspice(folder, "power_up", ramped(deck("power-up transient", header, netlist, POWER_UP, code, includes)))
            found = last_point(folder / "power_up.raw")
        except SystemExit as error:
            print(f"power-up: {error}; the corner's operating point starts from the netlist", file=sys.stderr)
            return ""
    return "".join(f".nodeset v({name})={value:.6g}\n" for name, value in found.items() if name != "0")


def responses(folder, header, netlist, codes, includes=INCLUDES):
    """{code: (frequency, bp, lp, hp)} from ac sweeps at the corner, each over v(inp) - v(inn)."""
    found = {}
    for code in codes:
        body = continuation(folder, header, netlist, code, includes) + CORNER.format(codes=code, fallback=FALLBACK)
        ngspice(folder, f"corner_code{code}", deck("bandpass at the corner", header, netlist, body, code, includes))
        data = read(folder / f"corner_{code}", 9)
        found[code] = data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    ngspice(folder, "search", deck("bandpass trim search", header, netlist, SEARCH.format(root=ROOT), RESET_CODE,
                                   RECEIVER, circuit=""))
    log = (folder / "search.log").read_text()
    trimmed = int(printed(log, "trim_code"))
    if trimmed not in CODES:
        raise SystemExit(f"the trim search found no code ({trimmed})")
    print(f"trim_code = {trimmed}")
    print(f"trim_f0_khz = {printed(log, 'trim_f0_khz'):.3f}")
    reach = {}
    for code in (0, 15):
        data = read(folder / f"reach_{code}", 2)
        reach[code], _, _ = biquad.bandpass(data[:, 0], data[:, 1].astype(complex))
    print(f"f0_lowest_code_khz = {reach[0] / 1e3:.3f}")
    print(f"f0_highest_code_khz = {reach[15] / 1e3:.3f}")

    for code, (frequency, bp, lp, hp) in responses(folder, header, netlist, sorted({trimmed, RESET_CODE})).items():
        centre, quality, peak = biquad.bandpass(frequency, bp)
        if code == trimmed:
            rejection = 20 * numpy.log10(peak / biquad.gain_at(frequency, bp, 250e3))
            print(f"f0_khz = {centre / 1e3:.3f}")
            print(f"q_trimmed = {quality:.3f}")
            print(f"peak_gain = {peak:.4f}")
            print(f"rejection_250k_db = {rejection:.2f}")
            for name, fit, response in (("lp", biquad.lowpass, lp), ("hp", biquad.highpass, hp)):
                # in a mismatch sample the copies leave a floor of 10 to 100 nA/V under the hp current at 10 kHz,
                # so a failed shape check is printed as fit 0 and leaves the band-pass figures standing
                try:
                    other_f0, other_q = fit(frequency, response)
                except biquad.MeasureError as error:
                    print(f"{name} response: {error}", file=sys.stderr)
                    print(f"{name}_fit = 0")
                    continue
                print(f"{name}_fit = 1")
                print(f"{name}_f0_khz = {other_f0 / 1e3:.3f}")
                print(f"{name}_q = {other_q:.3f}")
        if code == RESET_CODE:
            print(f"q_untrimmed = {quality:.3f}")


if __name__ == "__main__":
    main()
