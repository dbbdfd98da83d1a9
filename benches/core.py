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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = bandpass.RESET_CODE
    frequency, bp, _, _ = bandpass.responses(folder, header, netlist, [code], INCLUDES)[code]
    centre, quality, peak = biquad.bandpass(frequency, bp)
    print(f"f0_untrimmed_khz = {centre / 1e3:.3f}")
    print(f"peak_gain = {peak:.4f}")
    print(f"q_untrimmed = {quality:.3f}")


if __name__ == "__main__":
    main()
