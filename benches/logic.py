#!/usr/bin/env python3
"""Correlator bench: the reset test in Icarus, then the receiver model driving the correlator through d_cosim."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import correlator  # noqa: E402
from measure.biquad import MeasureError  # noqa: E402

PATTERN = "10110010"
FIRST_SLOT = 5e-6 + 16 * correlator.CLOCK
STRETCH = 0.4
TRIALS = [-0.5, -0.2, 0.0, 0.25, 0.45]
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"{command[0]} stopped with {done.returncode}; see {log}")
    return done.stdout


def fail(reason):
    # figures that miss their rows, so that a bench that can't run fails
    print("failures = 1000")
    print("reset_unknowns = 1000")
    sys.exit(reason)


def ngspice(folder, deck):
    log = run(["ngspice", "-b", deck], folder, deck.replace(".sp", ".log"))
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or any(
        words in line for words in ("mismatched XSPICE", "can not be reused", "singular matrix"))]
    if errors:
        fail(f"ngspice on {deck}: {errors[0]}")
    return log


def pwl(name, node, points, high):
    pairs = " ".join(f"{time:.9g} {value * high:.3g}" for time, value in points)
    return f"{name} {node} 0 pwl({pairs})\n"


def reset_test(folder):
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(ROOT / "tb/reset_tb.sv"), str(ROOT / "rtl/correlator.sv")],
        folder, "iverilog_reset.log")
    figures = dict(FIGURE.findall(run(["vvp", "-n", "reset.vvp"], folder, "reset.log")))
    if not {"reset_unknowns", "reset_checks"} <= figures.keys() or int(figures["reset_checks"]) < 100:
        fail("the reset test printed no count")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    reset = reset_test(folder)

    model = ROOT / "model/hoist_wake.va"
    if not model.exists():
        fail("model/hoist_wake.va is missing")
    run(["openvaf", str(model), "-o", str(folder / "hoist_wake.osdi")], folder, "openvaf.log")
    run(["iverilog", "-g2012", "-o", "correlator.vvp", str(ROOT / "rtl/correlator.sv")], folder, "iverilog.log")

    for name in ("coil.spice", "logic_model.inc", "logic_drive.sp", "logic.sp"):
        shutil.copy(ROOT / "benches" / name, folder)

    # the coil's drive for 10 mV, and the burst extensions that make the lone ones 40% wide and narrow at data,
    # interpolated between trial bursts, because the model's own stretch depends on the burst's length
    trials = [correlator.Case(f"trial {extension}", PATTERN, extension, (2 + 14 * n) * correlator.BIT,
                              (12 + 14 * n) * correlator.BIT) for n, extension in enumerate(TRIALS)]
    (folder / "drive.inc").write_text(f".csparam stop={trials[-1].clear:.9g}\n"
                                      + pwl("vmodulation", "modulation", correlator.modulation(trials), 1))
    drive = dict(FIGURE.findall(ngspice(folder, "logic_drive.sp")))
    try:
        emf = float(drive["emf_peak"])
        table = numpy.loadtxt(folder / "drive.txt")
        lone = [numpy.mean(correlator.width_errors(table[:, 0], table[:, 1], 0.6, case)[::2]) / 100 for case in trials]
    except (KeyError, ValueError, OSError, IndexError, MeasureError) as error:
        fail(f"the drive deck gave no emf_peak or pulse widths: {error}")
    if not all(numpy.diff(lone) > 0) or not lone[0] < -STRETCH < STRETCH < lone[-1]:
        fail(f"the trial bursts do not bracket 40% at data: {lone}")
    widths = {"nominal": 0.0, "wide": float(numpy.interp(STRETCH, lone, TRIALS)),
              "narrow": float(numpy.interp(-STRETCH, lone, TRIALS))}

    cases = correlator.plan(PATTERN, FIRST_SLOT, widths)
    carrier = next(case for case in cases if case.name == "carrier held")
    stop = cases[-1].clear + correlator.BIT
    (folder / "cases.inc").write_text(
        f".param emf_peak={emf:.6g}\n"
        f".csparam stop={stop:.9g}\n"
        f".csparam carrier_from={carrier.start + 8 * correlator.BIT:.9g} carrier_to={carrier.clear:.9g}\n"
        + pwl("vmodulation", "modulation", correlator.modulation(cases), 1)
        + pwl("vclear", "clear_source", correlator.clears(cases), 1.2))
    log = ngspice(folder, "logic.sp")
    coil = dict(FIGURE.findall(log)).get("coil_peak_mv")

    try:
        table = numpy.loadtxt(folder / "logic.txt")
        time, data, wake = table[:, 0], table[:, 1], table[:, 3]
        failures, delays = correlator.judge(time, wake, data, 0.6, cases, PATTERN)
    except (OSError, ValueError, IndexError, MeasureError) as error:
        fail(f"logic.txt: {error}")
    errors = {name: [] for name in widths}
    for case in cases:
        if case.name.split()[0] in widths:
            try:
                errors[case.name.split()[0]] += correlator.width_errors(time, data, 0.6, case)
            except MeasureError as error:
                failures.append(str(error))

    for failure in failures:
        print(f"failed: {failure}")
    print(f"cases = {len(cases)}")
    print(f"coil_peak_mv = {coil}")
    print(f"model_stretch_pct = {100 * lone[TRIALS.index(0.0)]:.1f}")
    for name, extension in widths.items():
        print(f"burst_{name}_extension_pct = {100 * extension:.1f}")
        if errors[name]:
            print(f"data_width_{name}_min_pct = {min(errors[name]):.1f}")
            print(f"data_width_{name}_max_pct = {max(errors[name]):.1f}")
    if delays:
        print(f"wake_delay_min_bits = {min(delays):.2f}")
        print(f"wake_delay_max_bits = {max(delays):.2f}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    main()
