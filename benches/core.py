#!/usr/bin/env python3
"""Q of the drawn filter core at the reset trim code, from its extracted netlist fed by the bias as schematic."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandpass  # noqa: E402
from bandpass import biquad  # noqa: E402

# the extracted core arrives in $SIGNOFF_NETLIST, so only the blocks around it are included
INCLUDES = ["bias", "pdnet", "levelshift", "vcmbuf"]

# band-pass alone, over the band that holds both -3 dB points for Q from 4 to 8, because the q rows run
# 66 times in every sign-off
SWEEP = """
.control
{fallback}set wr_singlescale
set wr_vecnames
alterparam search = 0
alterparam code = {code}
reset
save v(bp) v(inp) v(inn)
ac dec 500 60k 260k
let vin = v(inp) - v(inn)
wrdata band real(v(bp) / vin) imag(v(bp) / vin)
.endc
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = bandpass.RESET_CODE
    body = bandpass.continuation(folder, header, netlist, code, INCLUDES) + SWEEP.format(code=code, fallback=bandpass.FALLBACK)
    bandpass.ngspice(folder, "band", bandpass.deck("core band-pass", header, netlist, body, code, INCLUDES))
    data = bandpass.read(folder / "band", 3)
    try:
        centre, quality, peak = biquad.bandpass(data[:, 0], data[:, 1] + 1j * data[:, 2])
    except biquad.MeasureError as error:
        sys.exit(f"core: {error}")
    print(f"f0_untrimmed_khz = {centre / 1e3:.3f}")
    print(f"peak_gain = {peak:.4f}")
    print(f"q_untrimmed = {quality:.3f}")


if __name__ == "__main__":
    main()
