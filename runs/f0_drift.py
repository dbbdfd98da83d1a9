#!/usr/bin/env python3
"""f0 and Q after trim over temperature and supply: one trim search at 27 C and 3.3 V on the whole receiver, as in
the bandpass bench, then the band-pass response of the filter with its bias at each point with that code held."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import bandpass  # noqa: E402
from measure import biquad  # noqa: E402

TEMPERATURES = (-40, 0, 27, 85, 125)
SUPPLIES = (2.7, 3.0, 3.3, 3.6)


def points():
    """(temperature, supply) pairs: every temperature at both supply ends, every supply at 27 C."""
    found = [(temp, vdd) for vdd in (SUPPLIES[0], SUPPLIES[-1]) for temp in TEMPERATURES]
    found += [(27, vdd) for vdd in SUPPLIES if (27, vdd) not in found]
    return found


def label(temp, vdd):
    """Figure suffix of a point, as m40c_2v7 for -40 C and 2.7 V."""
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c_{vdd:.1f}".replace(".", "v")


def conditioned(header, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    text, other = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
    if count != 1 or other != 1:
        raise SystemExit("the header holds no single .temp and .param vdd line")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), os.environ["SIGNOFF_NETLIST"]

    bandpass.ngspice(folder, "search", bandpass.deck("bandpass trim search", header, netlist,
                                                     bandpass.SEARCH.format(root=ROOT), bandpass.RESET_CODE,
                                                     bandpass.RECEIVER, circuit=""))
    log = (folder / "search.log").read_text()
    code = int(bandpass.printed(log, "trim_code"))
    if code not in bandpass.CODES:
        raise SystemExit(f"the trim search found no code ({code})")
    print(f"trim_code = {code}")
    print(f"trim_f0_khz = {bandpass.printed(log, 'trim_f0_khz'):.3f}")

    for temp, vdd in points():
        point = folder / f"point_{temp:g}C_{vdd:g}V"
        point.mkdir(exist_ok=True)
        (point / "header.spice").write_text(conditioned(header.read_text(), temp, vdd))
        os.environ["SIGNOFF_VDD"] = f"{vdd:g}"
        frequency, bp, _, _ = bandpass.responses(point, point / "header.spice", netlist, [code])[code]
        centre, quality, peak = biquad.bandpass(frequency, bp)
        print(f"f0_{label(temp, vdd)}_khz = {centre / 1e3:.3f}")
        print(f"q_{label(temp, vdd)} = {quality:.3f}")
        print(f"peak_gain_{label(temp, vdd)} = {peak:.4f}")


if __name__ == "__main__":
    main()
