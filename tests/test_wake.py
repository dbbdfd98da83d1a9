import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure.biquad import MeasureError
from measure.wake import park, wake

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wake"
RELEASE, BIT, CARRIER_END = 250e-6, 125e-6, 479e-6
LEVEL = 0.6


def waveform(*pulses, stop=480e-6, step=0.2e-6, high=1.2):
    time = numpy.arange(0, stop + step / 2, step)
    data = numpy.zeros_like(time)
    for rise, fall in pulses:
        data[(time >= rise) & (time < fall)] = high
    return time, data


QUIET = waveform(stop=450e-6)


def test_clean_wake_has_its_time():
    found = wake(waveform((320e-6, 1.0)), QUIET, LEVEL, RELEASE, BIT, CARRIER_END)
    assert found.valid
    assert found.time - RELEASE == pytest.approx(70e-6, abs=0.3e-6)
    assert found.hold == pytest.approx(BIT)
    assert found.carrier_glitches == 0


def test_glitch_before_the_true_edge_is_not_the_wake():
    found = wake(waveform((290e-6, 296e-6), (330e-6, 1.0)), QUIET, LEVEL, RELEASE, BIT, CARRIER_END)
    assert found.valid
    assert found.time == pytest.approx(330e-6, abs=0.3e-6)
    assert found.carrier_glitches == 1


@pytest.mark.parametrize("first,second,expected", [((300e-6, 1.0), (280e-6, 285e-6), 300e-6),
                                                   ((280e-6, 285e-6), (300e-6, 1.0), 300e-6),
                                                   ((280e-6, 1.0), (300e-6, 1.0), 280e-6)])
def test_first_edge_that_holds_wins_in_either_order(first, second, expected):
    found = wake(waveform(first, second), QUIET, LEVEL, RELEASE, BIT, CARRIER_END)
    assert found.time == pytest.approx(expected, abs=0.3e-6)


def test_pulse_shorter_than_a_bit_is_no_wake():
    found = wake(waveform((320e-6, 420e-6)), QUIET, LEVEL, RELEASE, BIT, CARRIER_END)
    assert not found.valid
    assert numpy.isnan(found.time)
    assert found.carrier_glitches == 1


def test_part_that_rises_with_no_carrier_fails():
    found = wake(waveform((320e-6, 1.0)), waveform((330e-6, 1.0), stop=450e-6), LEVEL, RELEASE, BIT, CARRIER_END)
    assert found.idle_edges == 1
    assert not found.valid


def test_part_high_at_release_fails():
    found = wake(waveform((200e-6, 1.0)), waveform((200e-6, 1.0), stop=450e-6), LEVEL, RELEASE, BIT, CARRIER_END)
    assert not found.valid
    assert found.idle_edges == 1


def test_late_edge_holds_to_the_end_of_the_run():
    found = wake(waveform((420e-6, 1.0)), QUIET, LEVEL, RELEASE, BIT, CARRIER_END)
    assert found.valid
    assert found.hold == pytest.approx(CARRIER_END - 420e-6, abs=0.3e-6)


@pytest.mark.parametrize("broken", ["nan", "backwards", "short"])
def test_garbled_input_fails(broken):
    time, data = waveform((320e-6, 1.0))
    if broken == "nan":
        data[100] = numpy.nan
    elif broken == "backwards":
        time = time[::-1].copy()
    else:
        time, data = time[:500], data[:500]
    with pytest.raises(MeasureError):
        wake((time, data), QUIET, LEVEL, RELEASE, BIT, CARRIER_END)


def post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2"}
    return subprocess.run([sys.executable, ROOT / "benches" / "wake_post.py"], env=environment, capture_output=True,
                          text=True)


def figures(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_park_delay_is_the_last_fall():
    time, data = waveform((300e-6, 481.5e-6), stop=520e-6)
    assert park(time, data, LEVEL, 480e-6, 500e-6) == pytest.approx(1.5e-6, abs=0.1e-6)


def test_park_of_data_already_low_is_zero():
    time, data = waveform(stop=520e-6)
    assert park(time, data, LEVEL, 480e-6, 500e-6) == 0


def test_park_with_data_rising_again_counts_the_second_fall():
    time, data = waveform((300e-6, 481e-6), (485e-6, 490e-6), stop=520e-6)
    assert park(time, data, LEVEL, 480e-6, 500e-6) == pytest.approx(10e-6, abs=0.2e-6)


def test_park_with_data_high_at_release_is_nan():
    time, data = waveform((300e-6, 1.0), stop=520e-6)
    assert numpy.isnan(park(time, data, LEVEL, 480e-6, 500e-6))


def test_park_outside_the_run_fails():
    time, data = waveform(stop=490e-6)
    with pytest.raises(MeasureError):
        park(time, data, LEVEL, 480e-6, 500e-6)


def test_post_clean_case():
    done = post(CASES / "clean")
    assert done.returncode == 0, done.stderr
    assert float(figures(done)["wake_us"]) == pytest.approx(70.0, abs=0.5)
    assert float(figures(done)["wake_second_us"]) == pytest.approx(65.0, abs=0.5)
    assert float(figures(done)["park_data_low_us"]) == pytest.approx(1.0, abs=0.1)
    assert float(figures(done)["blank_after_run_first_us"]) == pytest.approx(35.0, abs=0.5)
    assert float(figures(done)["run_second_us"]) == pytest.approx(20.0, abs=0.5)
    assert figures(done)["idle_glitches"] == "0"


def test_post_takes_the_later_second_release():
    done = post(CASES / "second_late")
    assert done.returncode == 0, done.stderr
    assert float(figures(done)["wake_us"]) == pytest.approx(140.0, abs=0.5)


def test_post_slow_park():
    done = post(CASES / "slow_park")
    assert done.returncode == 0, done.stderr
    assert float(figures(done)["park_data_low_us"]) == pytest.approx(5.0, abs=0.1)


def test_post_data_held_through_power_down_fails():
    done = post(CASES / "held")
    assert done.returncode == 0, done.stderr
    assert float(figures(done)["park_data_low_us"]) == 1000
    assert float(figures(done)["wake_us"]) == 1000


def test_post_idle_glitch_after_the_second_release_fails():
    done = post(CASES / "idle_second")
    assert done.returncode == 0, done.stderr
    assert figures(done)["idle_glitches"] == "2"
    assert figures(done)["idle_glitches_first"] == "0"
    assert float(figures(done)["wake_us"]) == 1000


def test_post_idle_data_held_through_power_down_fails():
    done = post(CASES / "idle_held")
    assert done.returncode == 0, done.stderr
    assert float(figures(done)["park_data_low_us"]) == 1000


def test_post_idle_pulse_while_parked_is_a_late_park():
    done = post(CASES / "idle_in_park")
    assert done.returncode == 0, done.stderr
    assert float(figures(done)["park_data_low_us"]) == pytest.approx(10.0, abs=0.1)


def test_post_glitch_case():
    done = post(CASES / "glitch")
    assert done.returncode == 0, done.stderr
    assert float(figures(done)["wake_us"]) == pytest.approx(80.0, abs=0.5)
    assert figures(done)["carrier_glitches_first"] == "1"


def test_post_stuck_case_fails():
    done = post(CASES / "stuck")
    assert done.returncode == 0, done.stderr
    assert float(figures(done)["wake_us"]) == 1000
    assert int(figures(done)["idle_glitches"]) >= 1


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_post_bad_input_fails(case, tmp_path):
    folder = CASES / case if case == "garbled" else tmp_path
    done = post(folder)
    assert done.returncode != 0
    assert "wake_us" not in figures(done)
