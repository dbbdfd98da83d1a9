import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CARRIER = 125e3


def write_run(folder, trip=400e-6, blank_end=70e-6, glitch=None, centre=125.0, quality=5.0, slope=20.0, stop=None,
              name="threshold.txt"):
    """A threshold run whose coil ramps from 1.5 mV at 210 us by slope V/s and whose data rises at trip."""
    time = numpy.arange(0, (stop or trip + 2e-6), 0.2e-6)
    envelope = numpy.where(time > 210e-6, 1.5e-3 + slope * (time - 210e-6), 0.0)
    coil = envelope * numpy.sin(2 * numpy.pi * CARRIER * time)
    data = numpy.where(time > trip, 1.2, 0.0)
    if glitch:
        data[(time > glitch) & (time < glitch + 2e-6)] = 1.2
    blank = numpy.where(time < blank_end, 3.3, 0.0)
    columns = [time, data, time, blank, time, 1.65 + coil / 2, time, 1.65 - coil / 2]
    numpy.savetxt(folder / name, numpy.column_stack(columns), fmt="%.9e")
    if name != "threshold.txt":
        return
    log = "trim_code = 8\n"
    if centre is not None:
        log += f"trim_f0_khz = {centre}\ntrim_q = {quality}\n"
    (folder / "run.log").write_text(log)


def write_hot_run(folder, temperature=125.0, **run):
    """The second ramp of a typical or slow part, at the temperature that the deck printed."""
    write_run(folder, name="threshold_hot.txt", **run)
    with open(folder / "run.log", "a") as log:
        log.write(f"hot_temperature = {temperature}\n")


def post(folder, temperature="125"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2",
                                "SIGNOFF_TEMP": temperature}
    done = subprocess.run([sys.executable, ROOT / "benches" / "threshold_post.py"], env=environment,
                          capture_output=True, text=True)
    return done, dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


# filter delay 2Q/w0 of 12.73 us at f0 125 kHz and Q 5, and 11 us of envelope and comparator
DELAY = 23.73e-6


def test_trip_reads_the_coil_a_chain_delay_before_the_edge(tmp_path):
    write_run(tmp_path)
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["coil_edge_mv"]) == pytest.approx(1.5 + 0.02 * 190, abs=0.01)
    assert float(figures["coil_mv"]) == pytest.approx(1.5 + 0.02 * (190 - DELAY * 1e6), abs=0.01)
    assert float(figures["detuning"]) == pytest.approx(1.0)
    assert float(figures["coil_peak_mv"]) == pytest.approx(float(figures["coil_mv"]), abs=0.001)
    assert figures["idle_toggles"] == "0"


@pytest.mark.parametrize("trip,expected", [(300e-6, 2.83), (450e-6, 5.83)])
def test_earlier_trip_reads_lower(tmp_path, trip, expected):
    write_run(tmp_path, trip=trip)
    _, figures = post(tmp_path)
    assert float(figures["coil_mv"]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("centre", [118.75, 131.25])
def test_detuned_part_reads_lower_at_the_peak(tmp_path, centre):
    write_run(tmp_path, centre=centre)
    _, figures = post(tmp_path)
    ratio = 1 / numpy.hypot(1, 5.0 * (125 / centre - centre / 125))
    assert float(figures["detuning"]) == pytest.approx(ratio, abs=1e-4)
    assert ratio < 0.9
    assert float(figures["coil_peak_mv"]) == pytest.approx(ratio * float(figures["coil_mv"]), abs=0.002)


def test_higher_q_waits_longer_for_the_filter(tmp_path):
    write_run(tmp_path, quality=10.0)
    _, figures = post(tmp_path)
    delay = 10.0 / (numpy.pi * 125e3) + 11e-6
    assert float(figures["coil_mv"]) == pytest.approx(1.5 + 0.02 * (190 - delay * 1e6), abs=0.01)


def test_idle_glitch_is_counted(tmp_path):
    write_run(tmp_path, glitch=160e-6)
    _, figures = post(tmp_path)
    assert figures["idle_toggles"] == "2"


def test_no_trip_fails(tmp_path):
    write_run(tmp_path, trip=1.0, stop=700e-6)
    _, figures = post(tmp_path)
    assert float(figures["coil_mv"]) == 1000


def test_high_when_the_carrier_starts_fails(tmp_path):
    write_run(tmp_path, trip=120e-6, stop=700e-6)
    _, figures = post(tmp_path)
    assert float(figures["coil_mv"]) == 1000
    assert figures["idle_toggles"] == "1"


def test_short_idle_segment_fails(tmp_path):
    write_run(tmp_path, blank_end=120e-6)
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "idle_toggles" not in figures


def test_missing_trim_result_fails(tmp_path):
    write_run(tmp_path, centre=None)
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "coil_mv" not in figures


@pytest.mark.parametrize("broken", ["missing", "garbled", "short"])
def test_bad_input_fails(tmp_path, broken):
    if broken == "short":
        write_run(tmp_path, trip=1.0, stop=150e-6)
    elif broken == "garbled":
        write_run(tmp_path)
        (tmp_path / "threshold.txt").write_text("0 0 0 0\nstopped: timestep too small\n")
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "coil_mv" not in figures


@pytest.mark.parametrize("corner_trip,hot_trip", [(300e-6, 450e-6), (450e-6, 300e-6)])
def test_hot_run_is_measured_apart(tmp_path, corner_trip, hot_trip):
    write_run(tmp_path, trip=corner_trip)
    write_hot_run(tmp_path, trip=hot_trip, glitch=160e-6)
    done, figures = post(tmp_path, temperature="27")
    assert done.returncode == 0, done.stderr
    expected = {300e-6: 2.83, 450e-6: 5.83}
    assert float(figures["coil_mv"]) == pytest.approx(expected[corner_trip], abs=0.01)
    assert float(figures["hot_coil_mv"]) == pytest.approx(expected[hot_trip], abs=0.01)
    assert figures["idle_toggles"] == "0"
    assert figures["hot_idle_toggles"] == "2"


def test_fast_corner_stands_for_its_hot_run(tmp_path):
    write_run(tmp_path)
    done, figures = post(tmp_path, temperature="125")
    assert done.returncode == 0, done.stderr
    assert figures["hot_coil_mv"] == figures["coil_mv"]
    assert figures["hot_idle_toggles"] == figures["idle_toggles"]


@pytest.mark.parametrize("broken", ["missing", "cold", "garbled"])
def test_bad_hot_run_fails(tmp_path, broken):
    write_run(tmp_path)
    if broken == "cold":
        write_hot_run(tmp_path, temperature=27.0)
    elif broken == "garbled":
        write_hot_run(tmp_path)
        (tmp_path / "threshold_hot.txt").write_text("0 0 0 0\nstopped: timestep too small\n")
    done, figures = post(tmp_path, temperature="-40")
    assert done.returncode != 0
    assert "hot_coil_mv" not in figures


def test_missing_temperature_fails(tmp_path):
    write_run(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2"}
    done = subprocess.run([sys.executable, ROOT / "benches" / "threshold_post.py"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
