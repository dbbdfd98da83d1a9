#!/usr/bin/env python3
"""f0 against carrier amplitude: the shift of the band-pass phase at 125 kHz read against the small-signal sweep."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bandpass  # noqa: E402
from bandpass import ROOT, biquad  # noqa: E402

CARRIER = 125e3
AMPLITUDES_MV = (1, 2, 5, 10, 20)
STOP_US = 240
FIT_US = 80

SWEEPS = """
.param amplitude=0
.control
set wr_singlescale
set wr_vecnames
alterparam search = 0
alterparam code = {code}
reset
save v(bp) v(vcm) v(inp) v(inn)
ac lin 801 100k 150k
wrdata small real(v(bp) - v(vcm)) imag(v(bp) - v(vcm)) real(v(inp) - v(inn)) imag(v(inp) - v(inn))
foreach amplitude {amplitudes}
  alterparam amplitude = $amplitude
  reset
  save v(bp) v(vcm) v(inp) v(inn)
  tran 0.05u {stop}u 0 0.05u
  linearize v(bp) v(vcm) v(inp) v(inn)
  wrdata large_$amplitude v(bp) - v(vcm) v(inp) - v(inn)
end
.endc
"""


def phasor(time, signal):
    basis = numpy.column_stack([numpy.cos(2 * numpy.pi * CARRIER * time), numpy.sin(2 * numpy.pi * CARRIER * time),
                                numpy.ones_like(time)])
    (cosine, sine, _), *_ = numpy.linalg.lstsq(basis, signal, rcond=None)
    return cosine - 1j * sine


def shifted_f0(frequency, small, ratio, f0):
    """f0 of the small-signal response moved by the frequency shift that gives its phase at the carrier the value of ratio."""
    phase = numpy.unwrap(numpy.angle(small))
    target = numpy.angle(ratio * numpy.exp(-1j * numpy.interp(CARRIER, frequency, phase))) + numpy.interp(CARRIER, frequency, phase)
    order = numpy.argsort(phase)
    if not phase[order][0] <= target <= phase[order][-1]:
        raise SystemExit("the phase at the carrier lies outside the small-signal sweep")
    matched = numpy.interp(target, phase[order], frequency[order])
    return f0 + (CARRIER - matched)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    bandpass.ngspice(folder, "search", bandpass.deck("review trim search", header, netlist,
                                                     bandpass.SEARCH.format(root=ROOT), bandpass.RESET_CODE,
                                                     bandpass.RECEIVER, circuit=""))
    code = int(bandpass.printed((folder / "search.log").read_text(), "trim_code"))
    print(f"trim_code = {code}")

    text = bandpass.deck("review f0 against amplitude", header, netlist,
                         SWEEPS.format(code=code, amplitudes=" ".join(f"{value}m" for value in AMPLITUDES_MV), stop=STOP_US), code)
    drive = "dc 0 ac 0.5"
    if text.count(drive) != 2:
        raise SystemExit("the input sources of the bandpass circuit were not found")
    text = text.replace(drive, "dc 0 ac 0.5 sin(0 {amplitude/2} 125k)", 1)
    text = text.replace(drive, "dc 0 ac 0.5 sin(0 {amplitude/2} 125k)", 1)
    bandpass.ngspice(folder, "amplitude", text)

    data = bandpass.read(folder / "small", 5)
    frequency = data[:, 0]
    small = (data[:, 1] + 1j * data[:, 2]) / (data[:, 3] + 1j * data[:, 4])
    f0, quality, _ = biquad.bandpass(frequency, small)
    print(f"f0_small_khz = {f0 / 1e3:.3f}")
    print(f"q_small = {quality:.3f}")
    shifts = []
    for value in AMPLITUDES_MV:
        wave = bandpass.read(folder / f"large_{value}m", 3)
        if wave[-1, 0] < 0.99 * STOP_US * 1e-6:
            raise SystemExit(f"the transient at {value} mV stopped early")
        window = wave[:, 0] > (STOP_US - FIT_US) * 1e-6
        ratio = phasor(wave[window, 0], wave[window, 1]) / phasor(wave[window, 0], wave[window, 2])
        moved = shifted_f0(frequency, small, ratio, f0)
        shifts.append(100 * (moved / f0 - 1))
        print(f"f0_at_{value}mv_khz = {moved / 1e3:.3f}")
        print(f"gain_at_{value}mv = {abs(ratio):.4f}")
    print(f"f0_shift_max_pct = {max(shifts, key=abs):.3f}")


if __name__ == "__main__":
    main()
