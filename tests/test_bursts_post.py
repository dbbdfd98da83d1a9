import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))
from bursts_post import BIT, PATTERN, START  # noqa: E402

from measure import pulses  # noqa: E402


def write_run(folder, rise=50e-6, fall=30e-6, late=None, stop=3.3e-3):
    """Data that follows the bursts with a fixed delay on each edge; burst number late falls 150 us after its end."""
    time = numpy.arange(0, stop, 0.5e-6)
    data = numpy.zeros_like(time)
    for index, (begin, end) in enumerate(pulses.expected_pulses(PATTERN, START, BIT)):
        extra = 120e-6 if index == late else 0.0
        data[(time >= begin + rise) & (time < end + fall + extra)] = 1.2
    numpy.savetxt(folder / "bursts.txt", numpy.column_stack([time, data]), fmt="%.9e")


def post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2"}
    done = subprocess.run([sys.executable, ROOT / "runs" / "bursts_post.py"], env=environment,
                          capture_output=True, text=True)
    return done, dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_clean_bursts_decode_with_their_delays(tmp_path):
    write_run(tmp_path)
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["bit_errors"] == "0"
    assert float(figures["latency_us"]) == pytest.approx(50.0, abs=0.5)
    assert float(figures["fall_delay_us"]) == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("late", [0, 3])
def test_latest_fall_wins_wherever_it_is(tmp_path, late):
    write_run(tmp_path, late=late)
    _, figures = post(tmp_path)
    assert float(figures["fall_delay_us"]) == pytest.approx(150.0, abs=0.5)


def test_data_that_never_falls_fails_the_fall(tmp_path):
    write_run(tmp_path, fall=5e-3)
    _, figures = post(tmp_path)
    assert int(figures["bit_errors"]) > 0
    assert float(figures["fall_delay_us"]) > 125


@pytest.mark.parametrize("broken", ["missing", "garbled", "short"])
def test_bad_input_fails(tmp_path, broken):
    if broken == "garbled":
        (tmp_path / "bursts.txt").write_text("0 0\nrun stopped: timestep too small\n")
    elif broken == "short":
        write_run(tmp_path, stop=2e-3)
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "bit_errors" not in figures


def test_latency_near_a_bit_still_reads_the_last_bit(tmp_path):
    write_run(tmp_path, rise=100e-6, fall=90e-6)
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["bit_errors"] == "0"
    assert float(figures["latency_us"]) == pytest.approx(100.0, abs=0.5)
