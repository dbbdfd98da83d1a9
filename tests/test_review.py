import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "benches"))
import review  # noqa: E402
import review_amplitude  # noqa: E402
import review_offset  # noqa: E402


def biquad(frequency, f0, quality=5.0):
    s = 2j * numpy.pi * frequency
    w0 = 2 * numpy.pi * f0
    return 0.8 * (w0 / quality) * s / (s * s + (w0 / quality) * s + w0 * w0)


def test_phasor_of_a_known_sine():
    time = numpy.arange(0, 80e-6, 0.05e-6)
    signal = 2.0 * numpy.cos(2 * numpy.pi * 125e3 * time + numpy.radians(30)) + 0.3
    value = review_amplitude.phasor(time, signal)
    assert abs(value) == pytest.approx(2.0, rel=1e-3)
    assert numpy.degrees(numpy.angle(value)) == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("moved", [123e3, 117e3])
def test_f0_shift_read_from_the_phase(moved):
    frequency = numpy.linspace(100e3, 150e3, 801)
    small = biquad(frequency, 120e3)
    ratio = biquad(numpy.array([125e3]), moved)[0]
    assert review_amplitude.shifted_f0(frequency, small, ratio, 120e3) == pytest.approx(moved, rel=2e-3)


def test_f0_unchanged_at_small_signal():
    frequency = numpy.linspace(100e3, 150e3, 801)
    small = biquad(frequency, 128e3)
    ratio = biquad(numpy.array([125e3]), 128e3)[0]
    assert review_amplitude.shifted_f0(frequency, small, ratio, 128e3) == pytest.approx(128e3, rel=1e-4)


def test_f0_beyond_the_sweep_fails():
    frequency = numpy.linspace(120e3, 130e3, 101)
    small = biquad(frequency, 125e3, quality=0.2)
    with pytest.raises(SystemExit):
        review_amplitude.shifted_f0(frequency, small, -1j, 125e3)


def idle_file(path, pulses, blank_end=100e-6, stop=review_offset.STOP_US * 1e-6):
    time = numpy.arange(0, stop + 0.1e-6, 0.5e-6)
    data = numpy.zeros_like(time)
    for start, end in pulses:
        data[(time >= start) & (time < end)] = 1.2
    blank = numpy.where(time < blank_end, 1.2, 0.0)
    numpy.savetxt(path, numpy.column_stack([time, data, blank]), header="time v(data) v(xrx.blank)", comments="")
    return path


def test_edges_after_blank_are_counted(tmp_path):
    path = idle_file(tmp_path / "idle.txt", [(50e-6, 60e-6), (200e-6, 210e-6), (300e-6, 320e-6)])
    edges, end = review_offset.edges_after_blank(path)
    assert edges == 2
    assert end == pytest.approx(100e-6, abs=1e-6)


def test_data_high_when_blank_ends_counts(tmp_path):
    path = idle_file(tmp_path / "idle.txt", [(90e-6, 400e-6)])
    assert review_offset.edges_after_blank(path)[0] == 1


def test_quiet_release_has_no_edge(tmp_path):
    assert review_offset.edges_after_blank(idle_file(tmp_path / "idle.txt", [(40e-6, 60e-6)]))[0] == 0


@pytest.mark.parametrize("case", ["missing", "short", "no_blank_end"])
def test_bad_idle_file_fails(tmp_path, case):
    path = tmp_path / "idle.txt"
    if case == "short":
        idle_file(path, [], stop=200e-6)
    elif case == "no_blank_end":
        idle_file(path, [], blank_end=1.0)
    with pytest.raises(SystemExit):
        review_offset.edges_after_blank(path)


def test_figures_read_from_logs(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.log").write_text("q_change_pct = 0.5\nnoise line\n  indented = 3\n")
    (tmp_path / "b.log").write_text("q_change_pct = -1.5\nripple_to_bp = 2e-2\n")
    found = review.figures(tmp_path)
    assert sorted(found["q_change_pct"]) == [-1.5, 0.5]
    assert found["ripple_to_bp"] == [0.02]
    assert "indented" not in found


def test_crossing_rows_read_from_signoff_output():
    import crossings
    output = ("wake tt: wake_us=70.3, idle_glitches=0\n"
              "row wake_time, met on the schematic: 70.3 us (at most 100) at tt\n"
              "row wake_glitches, missed on the schematic: 2 (at most 0) at tt\n"
              "Not a sign-off. Schematic of rectifier; runs in build/x\n")
    rows = crossings.ROW.findall(output)
    assert [name for name, _, _ in rows] == ["wake_time", "wake_glitches"]
    assert rows[1][1].startswith("missed")


def test_a_run_without_value_counts_as_stopped():
    assert review.stopped("row review_pattern, not measured: 1 of 10 runs gave no value")
    assert not review.stopped("row review_pattern, met: 0 (at most 0) at slow")
