#!/usr/bin/env python3
"""Model bench: block figures of the schematic at the corner, the fitted Verilog-A model, and its f0 against the
extracted filter core at the same corner and trim code."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import bandpass  # noqa: E402
import core  # noqa: E402
from measure import biquad, fit, noise, pulses  # noqa: E402

# the reset code, so that the model and the extracted core are compared at the same bias without a trim search
CODE = bandpass.RESET_CODE
CARRIER = 125e3

# slicer sweep of the current into the envelope node, and the rectifier drive in three 40 us segments
ENVELOPE_STOP = 400e-9
ENVELOPE_STEP = 1e-9
SEGMENT = 40e-6
AMPLITUDES = (0.0, 100e-9, 300e-9)
MEAN_OVER = 16e-6

# the stretch figure at tt: the word at 3 mV peak on the model, with the extracted core's noise from .noise
WORD = "10110010"
WORD_START = 150e-6
BIT = 125e-6
STRETCH_PEAK = 3e-3
PATTERN_STEP = 0.1e-6
PATTERN_END = 1.275e-3
NOISE_SEED = 1
NOISE_BAND = (60e3, 260e3)
BOLTZMANN = 1.380649e-23
RESISTOR_CURRENT = 1e-6
EXTRACTED_INCLUDES = ["bias", "pdnet"]

# the schematic core is renamed, because $SIGNOFF_NETLIST already holds the extracted filter_core
SUFFIX = "_schematic"

BLOCKS = """
.param search=0 code={code}
.param vsup={{vdd}}
.param vlogic={{vddd}}
.param bit0={{code-2*floor(code/2)}} bit1={{floor(code/2)-2*floor(code/4)}}
.param bit2={{floor(code/4)-2*floor(code/8)}} bit3={{floor(code/8)}}

vsup vdd 0 {{vsup}}
vlogic vddd 0 {{vlogic}}
""" + bandpass.DRIVE + """xfilter inp inn vcm bp vcm vcm iop ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 vdd 0 pd run filter_core{suffix}
xrectifier rin rout ibr vcm vdd 0 pd rectifier
xslicer env ith ibs hold blank data vdd vddd 0 pd slicer

* differential drive through 100 Ohm each side, centred on vcm
ein drive 0 vcm 0 1
vin_p inp_source drive dc 0 ac 0.5
vin_n drive inn_source dc 0 ac 0.5
rin_p inp_source inp 100
rin_n inn_source inn 100

* ammeters at the rectifier's input and output
viop iop rin 0
vrout rout env 0

* rectifier drive through the o+ stage's output impedance, and a test current into the envelope node
vamplitude amplitude 0 pwl(0 0 {first} 0 {first_end} {low} {second} {low} {second_end} {high})
brect vcm rin i = v(amplitude) * sin(2 * pi * {carrier} * time)
ienvelope 0 env dc 0 ac 0
idrain env 0 dc 0

* wire loads as in the receiver
xw1 vcm 0 cparasitic c=60f
xw2 iop 0 cparasitic c=25f
xw3 env 0 cparasitic c=15f
xw4 data 0 cparasitic c=10f
xw5 ith 0 cparasitic c=15f
xw6 bp 0 cparasitic c=20f
xw7 run 0 cparasitic c=15f
xw8 blank 0 cparasitic c=15f
xw9 pd 0 cparasitic c=40f
xw10 hold 0 cparasitic c=40f
"""

# a falling sweep lost its operating point after the first step, and a transient after the dc sweeps found none,
# so the transient runs first and the falling trip is swept up by a drain current
MEASURE = """
.control
{fallback}set wr_singlescale
set wr_vecnames
save i(vrout)
tran 0.1u {end} 0 0.1u
wrdata rectifier i(vrout)
save v(bp) v(vcm) v(inp) v(inn) i(viop) i(vin_p)
ac dec 200 10k 1meg
let vin = v(inp) - v(inn)
wrdata filter real((v(bp) - v(vcm)) / vin) imag((v(bp) - v(vcm)) / vin) real(i(viop) / vin) imag(i(viop) / vin) real(-i(vin_p) / vin) imag(-i(vin_p) / vin)
alter vin_p acmag = 0
alter vin_n acmag = 0
alter ienvelope acmag = 1
save v(env)
ac dec 50 100 10meg
wrdata envelope real(v(env)) imag(v(env))
alter ienvelope acmag = 0
save v(env) v(data)
dc ienvelope 0 {stop} {step}
wrdata rising v(env) v(data)
alter ienvelope dc = {stop}
dc idrain 0 {stop} {step}
wrdata falling v(env) v(data)
.endc
"""

NOISE = """
.control
{fallback}alterparam search = 0
alterparam code = {code}
reset
alter vin_p acmag = 1
alter vin_n acmag = 0
noise v(bp, vcm) vin_p dec 20 1k 5meg 1
setplot noise2
print all > contributions.txt
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise inoise_spectrum
.endc
"""

RESISTOR_NOISE = """* rppd noise
.include "{header}"
xsegment top 0 0 rppd w=0.5u l=480u b=0
isource 0 top dc 1u ac 1
.control
noise v(top) isource dec 10 100k 200k
setplot noise1
let resistor_density = onoise_spectrum[0]
echo resistor_density = $&resistor_density
op
let resistor_voltage = v(top)
echo resistor_voltage = $&resistor_voltage
.endc
.end
"""

PATTERN = """* hoist_wake model, the word with the filter noise
.include "{root}/benches/coil.spice"
.param emf={emf}
vddd vddd 0 {vddd}
xcoil coil inn emf_top coil
bemf emf_top inn v = {{emf}} * sin(2 * pi * {carrier} * time) * v(modulation)
vmodulation modulation 0 pwl(0 0 150u 0 151u 1 275u 1 276u 0 400u 0 401u 1 650u 1 651u 0 900u 0 901u 1 1025u 1 1026u 0)
vnoise inp coil pwl(
{points}
+ )
nmodel inp inn data vddd 0 hoist_wake_fitted
cdata_load data 0 10f
.model hoist_wake_fitted hoist_wake {card}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
save v(data) v(coil) v(inn)
tran 0.1u {end} 0 0.1u
wrdata pattern v(data) v(coil) v(inn)
.endc
.end
"""

MODEL = """* hoist_wake model at the corner
.include "{root}/benches/coil.spice"
.param emf={emf}
vddd vddd 0 {vddd}
xcoil inp inn emf_top coil
vac emf_top emf_source dc 0 ac 1
bemf emf_source inn v = {{emf}} * sin(2 * pi * {carrier} * time) * v(modulation)
vmodulation modulation 0 0
nmodel inp inn data vddd 0 hoist_wake_fitted
cdata_load data 0 10f
.model hoist_wake_fitted hoist_wake {card}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(nmodel#bp)
ac dec 500 60k 260k
let vin = v(inp) - v(inn)
wrdata model_ac real(v(nmodel#bp) / vin) imag(v(nmodel#bp) / vin) real(vin) imag(vin)
.endc
.end
"""


def schematic_core(folder):
    """The schematic filter core and its conveyor cells from $ROOT, every subcircuit renamed with SUFFIX."""
    text = "".join((ROOT / "ip" / name).read_text() + "\n" for name in ("dvcccta.spice", "filter_core.spice"))
    names = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", text))
    if "filter_core" not in names:
        raise SystemExit("ip/filter_core.spice defines no filter_core")
    lines = []
    for line in text.splitlines():
        body, mark, comment = (re.split(r"([$;])", line, maxsplit=1) + ["", ""])[:3]
        words = body.split()
        if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1 and words[1] in names:
            words[1] += SUFFIX
        elif words and words[0].lower().startswith("x"):
            plain = [index for index, word in enumerate(words) if "=" not in word]
            if plain and words[plain[-1]] in names:
                words[plain[-1]] += SUFFIX
        lines.append(" ".join(words) + (f" {mark}{comment}" if mark else ""))
    path = folder / "filter_core_schematic.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def circuit():
    low, high = AMPLITUDES[1], AMPLITUDES[2]
    return BLOCKS.format(code=CODE, suffix=SUFFIX, carrier=CARRIER, low=low, high=high, first=SEGMENT,
                         first_end=SEGMENT + 0.1e-6, second=2 * SEGMENT, second_end=2 * SEGMENT + 0.1e-6)


def blocks_deck(title, header, netlist, core, body):
    cells = "".join(f".include \"{ROOT}/ip/{name}.spice\"\n" for name in ("bias", "pdnet"))
    return f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n{cells}.include \"{core}\"\n{circuit()}{body}\n.end\n"


def continuation(folder, header, netlist, core):
    """.nodeset lines for the blocks at the corner, from a supply sweep up from 2.7 V or else a power-up transient,
    as the bandpass bench finds them for the receiver's filter."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    start = min(2.7, vdd)
    steps = max(1, round((vdd - start) / 0.05))
    body = bandpass.CONTINUATION.format(start=start, stop=vdd, step=(vdd - start) / steps if vdd > start else 0.1)
    try:
        bandpass.ngspice(folder, "blocks_continuation", blocks_deck("supply continuation", header, netlist, core, body))
        if "Transient op" in (folder / "blocks_continuation.log").read_text():
            raise SystemExit("its first point fell back to the transient operating point")
        found = bandpass.last_point(folder / "continuation.raw")
    except SystemExit:
        print("blocks: the supply sweep gave no operating point; the nodes come from a power-up transient",
              file=sys.stderr)
        text = bandpass.ramped(blocks_deck("power-up transient", header, netlist, core, bandpass.POWER_UP))
        bandpass.ngspice(folder, "blocks_power_up", text)
        found = bandpass.last_point(folder / "power_up.raw")
    return "".join(f".nodeset v({name})={value:.6g}\n" for name, value in found.items() if name != "0")


def complex_columns(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def block_figures(folder, header, netlist):
    """The model's parameters from the schematic blocks at the corner, in SI units."""
    core = schematic_core(folder)
    body = continuation(folder, header, netlist, core) + MEASURE.format(
        fallback=bandpass.FALLBACK, stop=ENVELOPE_STOP, step=ENVELOPE_STEP, end=3 * SEGMENT + 1e-6)
    bandpass.ngspice(folder, "blocks", blocks_deck("model blocks at the corner", header, netlist, core, body))

    data = bandpass.read(folder / "filter", 7)
    frequency = data[:, 0]
    centre, quality, peak = biquad.bandpass(frequency, complex_columns(data, 1))
    print(f"filter_iop_gain_us = {biquad.gain_at(frequency, complex_columns(data, 3), CARRIER) * 1e6:.6g}")
    figures = {
        "filter_f0": centre,
        "filter_q": quality,
        "filter_gain": peak,
        "iop_transconductance": biquad.gain_at(frequency, complex_columns(data, 3) / complex_columns(data, 1), CARRIER),
    }
    figures["input_resistance"], figures["input_capacitance"] = fit.input_load(frequency, complex_columns(data, 5),
                                                                               CARRIER)

    data = bandpass.read(folder / "envelope", 3)
    figures["envelope_resistance"], figures["envelope_tau"] = fit.single_pole(data[:, 0], complex_columns(data, 1))

    logic = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    rising, falling = bandpass.read(folder / "rising", 3), bandpass.read(folder / "falling", 3)
    figures["slicer_rise"] = fit.trip(rising[:, 1], rising[:, 2], logic / 2, True)
    figures["slicer_fall"] = fit.trip(falling[:, 1], falling[:, 2], logic / 2, False)

    data = bandpass.read(folder / "rectifier", 2)
    means = [fit.mean_over(data[:, 0], data[:, 1], (index + 1) * SEGMENT - MEAN_OVER, (index + 1) * SEGMENT)
             for index in range(len(AMPLITUDES))]
    figures["rectifier_gain"], figures["rectifier_offset"], figures["rectifier_smoothing"] = \
        fit.rectifier(AMPLITUDES, means)
    return figures


def extracted_f0(folder, header, netlist):
    """f0 of the extracted core at the corner, and the .nodeset lines of its operating point."""
    nodes = bandpass.continuation(folder, header, netlist, CODE, EXTRACTED_INCLUDES)
    body = nodes + core.SWEEP.format(fallback=bandpass.FALLBACK, code=CODE)
    bandpass.ngspice(folder, "band", bandpass.deck("extracted core at the corner", header, netlist, body, CODE,
                                                        EXTRACTED_INCLUDES))
    data = bandpass.read(folder / "band", 3)
    return biquad.bandpass(data[:, 0], complex_columns(data, 1))[0], nodes


def resistor_noise(folder, header):
    """Noise of one rppd segment over 4kTR, because .noise is trusted only where the poly resistors make noise."""
    bandpass.ngspice(folder, "resistor_noise", RESISTOR_NOISE.format(header=header))
    log = (folder / "resistor_noise.log").read_text()
    density, voltage = bandpass.printed(log, "resistor_density"), bandpass.printed(log, "resistor_voltage")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return density**2 / (4 * BOLTZMANN * (temp + 273.15) * voltage / RESISTOR_CURRENT)


def filter_noise(folder, header, netlist, nodes):
    """(frequency, density in V^2/Hz) of the extracted core's noise at bp, referred to its differential input."""
    body = nodes + NOISE.format(fallback=bandpass.FALLBACK, code=CODE)
    bandpass.ngspice(folder, "noise", bandpass.deck("extracted core noise", header, netlist, body, CODE,
                                                    EXTRACTED_INCLUDES))
    data = bandpass.read(folder / "noise", 2)
    if not numpy.all(numpy.isfinite(data[:, 1])) or numpy.any(data[:, 1] <= 0):
        raise fit.FitError(".noise gave a density that is negative or not a number, as a fully-on hv switch does")
    contributions = noise.contributions((folder / "contributions.txt").read_text(errors="replace"))
    negative = [name for name, value in contributions.items() if not value >= 0]
    if not contributions or negative:
        raise fit.FitError(f".noise gave no device contributions or negative ones ({', '.join(negative[:3])})")
    return data[:, 0], data[:, 1] ** 2


def pattern(folder, osdi, figures, coil_gain, peak, samples):
    """(time, data, coil voltage) of the word on the model at peak volts at the coil, with samples at PATTERN_STEP
    in series with its input."""
    points = "\n".join(f"+ {index * PATTERN_STEP:.7g} {value:.5g}" for index, value in enumerate(samples))
    text = PATTERN.format(root=ROOT, emf=peak / coil_gain, vddd=os.environ.get("SIGNOFF_VDDD", "1.2"),
                          carrier=CARRIER, card=card(figures), osdi=osdi, points=points, end=PATTERN_END)
    bandpass.ngspice(folder, "pattern", text)
    data = bandpass.read(folder / "pattern", 4)
    return data[:, 0], data[:, 1], data[:, 2] - data[:, 3]


def decode(time, data, coil):
    """(bit errors, width error in percent, latency, coil peak) of the word."""
    logic = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    errors, width, latency = pulses.decode(time, data, logic / 2, WORD, WORD_START, BIT)
    window = (time >= 550e-6) & (time <= 650e-6)
    return errors, width, latency, float(numpy.max(coil[window]))


def stretch(folder, header, netlist, nodes, osdi, figures, coil_gain):
    print("filter noise: an estimate from .noise of the extracted core at the corner, fed to the model as a seeded "
          "waveform, because ngspice devices make no noise in a transient")
    ratio = resistor_noise(folder, header)
    print(f"resistor_noise_ratio = {ratio:.3f}")
    if abs(ratio - 1) > 0.2:
        raise fit.FitError(f"an rppd segment makes {ratio:.2f} of its thermal noise in .noise")
    frequency, density = filter_noise(folder, header, netlist, nodes)
    print(f"noise_input_nv_rthz = {numpy.sqrt(noise.density_at(frequency, density, [CARRIER])[0]) * 1e9:.4g}")
    count = round(PATTERN_END / PATTERN_STEP) + 1
    samples = noise.shaped(frequency, density, PATTERN_STEP, count, NOISE_SEED)
    ratio = noise.band_ratio(samples, PATTERN_STEP, frequency, density, *NOISE_BAND)
    print(f"noise_band_ratio = {ratio:.3f}")
    if abs(ratio - 1) > 0.2:
        raise fit.FitError(f"the noise waveform holds {ratio:.2f} of the .noise density in its band")
    errors, width, latency, coil = decode(*pattern(folder, osdi, figures, coil_gain, STRETCH_PEAK, samples))
    print(f"coil_peak_3mv = {coil * 1e3:.4g}")
    if numpy.isfinite(latency):
        print(f"latency_3mv_us = {latency * 1e6:.2f}")
    print(f"width_error_3mv_pct = {width:.2f}")
    print(f"bit_errors_3mv = {errors}")


def compile_model(folder):
    source = folder / "hoist_wake.va"
    shutil.copyfile(ROOT / "model" / "hoist_wake.va", source)
    done = subprocess.run(["openvaf", source.name], cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    osdi = folder / "hoist_wake.osdi"
    if done.returncode or not osdi.exists():
        raise SystemExit(f"openvaf failed on the model: {done.stderr.strip()[:200]}")
    return osdi


def card(figures):
    return " ".join(f"{name}={value:.6g}" for name, value in figures.items())


def model_f0(folder, osdi, figures):
    text = MODEL.format(root=ROOT, emf=0, vddd=os.environ.get("SIGNOFF_VDDD", "1.2"), carrier=CARRIER,
                        card=card(figures), osdi=osdi)
    bandpass.ngspice(folder, "model_ac", text)
    data = bandpass.read(folder / "model_ac", 5)
    coil_gain = biquad.gain_at(data[:, 0], complex_columns(data, 3), CARRIER)
    return biquad.bandpass(data[:, 0], complex_columns(data, 1))[0], coil_gain


UNITS = {"filter_f0": ("filter_f0_khz", 1e-3), "filter_q": ("filter_q", 1), "filter_gain": ("filter_gain", 1),
         "iop_transconductance": ("iop_transconductance_us", 1e6), "filter_limit": ("filter_limit_mv", 1e3),
         "input_resistance": ("input_resistance_mohm", 1e-6), "input_capacitance": ("input_capacitance_pf", 1e12),
         "rectifier_gain": ("rectifier_gain", 1), "rectifier_offset": ("rectifier_offset_na", 1e9),
         "rectifier_smoothing": ("rectifier_smoothing_na", 1e9),
         "envelope_resistance": ("envelope_resistance_mohm", 1e-6), "envelope_tau": ("envelope_tau_us", 1e6),
         "slicer_rise": ("slicer_rise_mv", 1e3), "slicer_fall": ("slicer_fall_mv", 1e3)}


def failed(stretched):
    print("f0_error_pct = 100")
    if stretched:
        print(f"bit_errors_3mv = {len(WORD)}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    stretched = os.environ.get("SIGNOFF_CORNER") == "tt"
    print(f"trim_code = {CODE}")
    try:
        figures = block_figures(folder, header, netlist)
        figures["filter_limit"] = fit.pair_limit(float(os.environ.get("SIGNOFF_TEMP", "27")))
        for name, value in figures.items():
            label, scale = UNITS[name]
            print(f"{label} = {value * scale:.6g}")
        reference, nodes = extracted_f0(folder, header, netlist)
        print(f"extracted_f0_khz = {reference / 1e3:.6g}")
        (folder / "hoist_wake_fitted.model").write_text(f".model hoist_wake_fitted hoist_wake {card(figures)}\n")
        osdi = compile_model(folder)
        found, coil_gain = model_f0(folder, osdi, figures)
        print(f"model_f0_khz = {found / 1e3:.6g}")
    except SystemExit as error:
        print(f"model: {error}", file=sys.stderr)
        failed(stretched)
        sys.exit(1)
    except (biquad.MeasureError, fit.FitError) as error:
        print(f"model: the fit failed: {error}", file=sys.stderr)
        failed(stretched)
        return
    print(f"f0_error_pct = {100 * abs(found / reference - 1):.3f}")
    if not stretched:
        return

    try:
        stretch(folder, header, netlist, nodes, osdi, figures, coil_gain)
    except SystemExit as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"bit_errors_3mv = {len(WORD)}")
        sys.exit(1)
    except (biquad.MeasureError, fit.FitError, noise.NoiseError) as error:
        print(f"model: the pattern on the model gave no figure: {error}", file=sys.stderr)
        print(f"bit_errors_3mv = {len(WORD)}")


if __name__ == "__main__":
    main()
