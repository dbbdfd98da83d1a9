#!/usr/bin/env python3
"""VCM as the filter's signal ground: Q with 1 kOhm in series with the follower, and the gain from VDD ripple to BP."""
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bandpass  # noqa: E402
from bandpass import ROOT, biquad  # noqa: E402

FOLLOWER = re.compile(r"(?m)^(xbuffer middle_tap) vcm vcm (.*vcmbuf)$")

SWEEP = """
.control
{fallback}set wr_singlescale
set wr_vecnames
alterparam search = 0
alterparam code = {code}
reset
save v(bp) v(vcm) v(inp) v(inn)
ac dec 200 10k 10meg
wrdata {name} real(v(bp)) imag(v(bp)) real(v(vcm)) imag(v(vcm)) real(v(inp) - v(inn)) imag(v(inp) - v(inn))
.endc
"""


def series_bias(folder):
    text = (ROOT / "ip" / "bias.spice").read_text()
    if len(FOLLOWER.findall(text)) != 1:
        raise SystemExit("the vcm follower line of ip/bias.spice was not found exactly once")
    text = FOLLOWER.sub(r"\1 vcm_follower vcm_follower \2\nrseries vcm_follower vcm 1k", text)
    path = folder / "bias_series.spice"
    path.write_text(text)
    return path


def response(folder, name):
    data = bandpass.read(folder / name, 7)
    frequency = data[:, 0]
    bp = data[:, 1] + 1j * data[:, 2]
    vcm = data[:, 3] + 1j * data[:, 4]
    drive = data[:, 5] + 1j * data[:, 6]
    return frequency, bp, vcm, drive


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    original = f'.include "{ROOT}/ip/bias.spice"'

    bandpass.ngspice(folder, "search", bandpass.deck("review trim search", header, netlist,
                                                     bandpass.SEARCH.format(root=ROOT), bandpass.RESET_CODE,
                                                     bandpass.RECEIVER, circuit=""))
    code = int(bandpass.printed((folder / "search.log").read_text(), "trim_code"))
    print(f"trim_code = {code}")

    plain = bandpass.deck("review vcm plain", header, netlist, SWEEP.format(fallback=bandpass.FALLBACK, code=code, name="plain"), code)
    if original not in plain:
        raise SystemExit("the bandpass circuit no longer includes ip/bias.spice")
    bandpass.ngspice(folder, "plain", plain)
    series = plain.replace(original, f'.include "{series_bias(folder)}"').replace("wrdata plain", "wrdata series")
    bandpass.ngspice(folder, "series", series)
    ripple = plain.replace("vsup vdd 0 {vsup}", "vsup vdd 0 {vsup} ac 1").replace("ac 0.5", "ac 0")
    ripple = ripple.replace("wrdata plain", "wrdata ripple")
    if ripple.count("ac 1") < 1 or "ac 0.5" in ripple:
        raise SystemExit("the supply and input sources of the bandpass circuit were not found")
    bandpass.ngspice(folder, "ripple", ripple)

    quality = {}
    for name in ("plain", "series"):
        frequency, bp, vcm, drive = response(folder, name)
        centre, quality[name], _ = biquad.bandpass(frequency, (bp - vcm) / drive)
        print(f"f0_{name}_khz = {centre / 1e3:.3f}")
        print(f"q_{name} = {quality[name]:.4f}")
    print(f"q_change_pct = {100 * (quality['series'] / quality['plain'] - 1):.3f}")

    frequency, bp, vcm, _ = response(folder, "ripple")
    print(f"ripple_to_bp = {biquad.gain_at(frequency, bp - vcm, 125e3):.5f}")
    print(f"ripple_to_bp_node = {biquad.gain_at(frequency, bp, 125e3):.5f}")
    print(f"ripple_to_vcm = {biquad.gain_at(frequency, vcm, 125e3):.5f}")


if __name__ == "__main__":
    main()
