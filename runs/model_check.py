#!/usr/bin/env python3
"""The model at its typical defaults beside the transistors: the word at 10 mV and the coil-referred threshold.
Writes runs/model_check.md."""
import argparse
import csv
import os
import statistics
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import threshold_post  # noqa: E402
from measure import pulses, ramp  # noqa: E402

PEAK = 10e-3
LEVEL = 0.6

# the threshold bench's stimulus: idle to 190 us, then a carrier whose coil amplitude ramps by 0.02 mV a microsecond
THRESHOLD = """* hoist_wake model, threshold stimulus
.include "{root}/benches/coil.spice"
.param emf={emf}
.param carrier_on=190u ringup=20u tank=51u ramp_low=1.5 ramp_slope=20k ramp_end=540u
.param ringup_slope={{ramp_low/ringup}}
vddd vddd 0 1.2
xcoil inp inn emf_top coil
bemf emf_top inn v = {{emf}} * sin(2 * pi * 125k * time) * v(modulation)
vmod modulation 0 pwl(0 0 {{carrier_on}} 0 {{carrier_on+1u}} {{tank*ringup_slope}}
+ {{carrier_on+ringup}} {{ramp_low+tank*ringup_slope}} {{carrier_on+ringup+1u}} {{ramp_low+tank*ramp_slope}}
+ {{ramp_end}} {{ramp_low+ramp_slope*(ramp_end-carrier_on-ringup)+tank*ramp_slope}})
nmodel inp inn data vddd 0 hoist_wake_card
cdata_load data 0 10f
.model hoist_wake_card hoist_wake {card}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
save v(data) v(inp) v(inn)
tran 0.1u 540u 0 0.1u
wrdata threshold v(data) v(inp) v(inn)
.endc
.end
"""


def word_pulses(time, data):
    """(latency, [(rise, width)]) of the slicer pulses against the word's first sent edge."""
    rising, falling, _ = pulses.edges(time, data, LEVEL)
    rising = [moment for moment in rising if moment > model.WORD_START]
    pairs = [(rise, min(fall for fall in falling if fall > rise)) for rise in rising if any(fall > rise for fall in falling)]
    return rising[0] - model.WORD_START, [(rise, fall - rise) for rise, fall in pairs]


def default_parameter(name):
    for line in (ROOT / "model" / "hoist_wake.va").read_text().splitlines():
        words = line.split()
        if words[:3] == ["parameter", "real", name]:
            return float(words[4].rstrip(";"))
    raise SystemExit(f"the model has no parameter {name}")


def printed(path, name):
    for line in reversed(path.read_text(errors="replace").splitlines()):
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"{path} printed no {name}")


def run_model(folder, osdi, figures):
    """Figures of the model with the card figures: pattern at 10 mV and the coil-referred threshold."""
    f0, coil_gain = model.model_f0(folder, osdi, figures)
    time, data, coil = model.pattern(folder, osdi, figures, coil_gain, PEAK, numpy.zeros(2))
    errors, width, latency, peak = model.decode(time, data, coil)
    _, widths = word_pulses(time, data)

    deck = folder / "threshold.sp"
    deck.write_text(THRESHOLD.format(root=ROOT, emf=1e-3 / coil_gain, osdi=osdi, card=model.card(figures)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"ngspice failed on the threshold deck: {done.stderr[-300:]}")
    ramped = numpy.loadtxt(folder / "threshold", skiprows=1)
    quality = figures.get("filter_q", default_parameter("filter_q"))
    delay = quality / (numpy.pi * f0) + threshold_post.SLICER_DELAY
    trip = ramp.first_rise(ramped[:, 0], ramped[:, 1], LEVEL, threshold_post.CARRIER_ON)
    threshold = ramp.carrier_amplitude(ramped[:, 0], ramped[:, 2] - ramped[:, 3], trip - delay, 125e3)
    return {"f0": f0, "errors": errors, "width": width, "latency": latency, "peak": peak, "widths": widths,
            "threshold": threshold}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of a sign-off run with pattern/tt/pattern.txt and values.csv")
    parser.add_argument("--source", default="", help="words naming that run, for the record")
    arguments = parser.parse_args()
    spec = Path(arguments.spec)
    folder = ROOT / "build" / "model_check"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("SIGNOFF_VDDD", "1.2")

    transistor = numpy.loadtxt(spec / "pattern" / "tt" / "pattern.txt")
    transistor_errors, transistor_width, transistor_latency = pulses.decode(
        transistor[:, 0], transistor[:, 1], LEVEL, model.WORD, model.WORD_START, model.BIT)
    _, transistor_pulses = word_pulses(transistor[:, 0], transistor[:, 1])
    code = printed(spec / "pattern" / "tt" / "run.log", "trim_code")
    trimmed = printed(spec / "pattern" / "tt" / "run.log", "trim_f0_khz") * 1e3
    with open(spec / "values.csv") as file:
        samples = [float(row["value"]) for row in csv.DictReader(file)
                   if row["row"] == "threshold" and row["where"].startswith("tt sample")]
    if not samples:
        raise SystemExit(f"{spec / 'values.csv'} holds no threshold samples at tt")

    osdi = model.compile_model(folder)
    runs = {"defaults": run_model(folder, osdi, {}), "trimmed": run_model(folder, osdi, {"filter_f0": trimmed})}
    defaults, at_trim = runs["defaults"], runs["trimmed"]

    sent = pulses.expected_pulses(model.WORD, model.WORD_START, model.BIT)
    lines = [
        "# Model against transistors",
        "",
        f"Written by `python3 runs/model_check.py {arguments.spec}`. The model is model/hoist_wake.va, compiled with "
        f"OpenVAF and driven through the bench coil, once with its defaults (the model bench at tt and trim code 8, "
        f"f0 {defaults['f0'] / 1e3:.2f} kHz) and once with f0 set to the transistors' trimmed "
        f"{trimmed / 1e3:.2f} kHz (code {code:.0f}), because the trim moves f0 and leaves Q, gain and the "
        f"coil-referred threshold. The transistor figures are "
        f"{arguments.source or 'from ' + str(spec)}.",
        "",
        "## Pattern 10110010 at 8 kbit/s, 10 mV peak at the coil, tt",
        "",
        "The model runs the pattern bench's word and carrier (benches/pattern.sp) without noise. The transistors are "
        "that bench's run at tt.",
        "",
        "| pulse | sent width (us) | model, code 8 (us) | model, trimmed f0 (us) | transistors (us) |",
        "|---|---|---|---|---|",
    ]

    def width_of(found, index):
        return f"{found[index][1] * 1e6:.1f}" if index < len(found) else "missing"

    for index, (begin, stop) in enumerate(sent):
        lines.append(f"| {index + 1} | {(stop - begin) * 1e6:.0f} | {width_of(defaults['widths'], index)} | "
                     f"{width_of(at_trim['widths'], index)} | {width_of(transistor_pulses, index)} |")
    lines += [
        "",
        "| figure | model, code 8 | model, trimmed f0 | transistors |",
        "|---|---|---|---|",
        f"| bit errors | {defaults['errors']} | {at_trim['errors']} | {transistor_errors} |",
        f"| worst pulse-width error (%) | {defaults['width']:.2f} | {at_trim['width']:.2f} | {transistor_width:.2f} |",
        f"| latency of the first edge (us) | {defaults['latency'] * 1e6:.2f} | {at_trim['latency'] * 1e6:.2f} | "
        f"{transistor_latency * 1e6:.2f} |",
        "",
        "## Threshold at tt",
        "",
        "The model runs the threshold bench's ramped carrier (benches/threshold.sp), and its trip is referred to the "
        "coil as that bench's post script refers it, with the model's f0 and Q in the filter delay. The transistor "
        "figures are the threshold row's 20 mismatch samples at tt, each at its own trimmed code.",
        "",
        "| figure | model, code 8 | model, trimmed f0 | transistors, median | transistors, range |",
        "|---|---|---|---|---|",
        f"| coil-referred threshold (mV) | {defaults['threshold'] * 1e3:.3f} | {at_trim['threshold'] * 1e3:.3f} | "
        f"{statistics.median(samples):.3f} | {min(samples):.3f} to {max(samples):.3f} |",
        "",
    ]
    (ROOT / "runs" / "model_check.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
