import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))
import datasheet_runs  # noqa: E402
import f0_drift  # noqa: E402


def write_trace(out, end=1.275e-3):
    folder = out / "pattern_trace_tt" / "spec" / "pattern_trace" / "tt"
    folder.mkdir(parents=True)
    time = numpy.arange(0, end + 1e-9, 0.1e-6)
    coil = 0.004 * numpy.sin(2 * numpy.pi * 125e3 * time) * (time > 600e-6)
    env = 0.3 * (time > 600e-6)
    ith = numpy.full_like(time, 0.2)
    data = (time > 700e-6) * 1.2
    numpy.savetxt(folder / "pattern_trace.txt", numpy.column_stack([time, coil, time, env, time, ith, time, data]))
    (folder / "run.log").write_text("trim_code = 7\ntrim_f0_khz = 123.6\ntrim_coil_gain = 19.9\n")


def test_trace_takes_peaks_and_means_per_cycle(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_runs, "OUT", tmp_path)
    write_trace(tmp_path)
    rows, figures = datasheet_runs.trace("tt")
    assert len(rows) == 159
    late = [row for row in rows if row[0] > 650]
    assert all(row[1] == pytest.approx(-4, abs=0.01) and row[2] == pytest.approx(4, abs=0.01) for row in late)
    assert all(row[3] == pytest.approx(300) and row[4] == pytest.approx(200) for row in late)
    assert max(abs(row[2]) for row in rows if row[0] < 590) == 0
    assert figures["trim_code"] == [7.0]


def test_short_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_runs, "OUT", tmp_path)
    write_trace(tmp_path, end=1.0e-3)
    with pytest.raises(SystemExit, match="no complete trace"):
        datasheet_runs.trace("tt")


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_runs, "OUT", tmp_path)
    with pytest.raises(SystemExit, match="no run folder"):
        datasheet_runs.trace("tt")


def test_point_labels():
    assert f0_drift.label(-40, 2.7) == "m40c_2v7"
    assert f0_drift.label(125, 3.0) == "125c_3v0"
    assert (27, 3.3) in f0_drift.points() and (-40, 3.6) in f0_drift.points()


def test_header_conditions():
    header = "* tt vdd=2.7\n.option seed=1\n.temp 27\n.param vdd=2.7\n.param vddd=1.2\n"
    text = f0_drift.conditioned(header, -40, 3.6)
    assert ".temp -40\n" in text and ".param vdd=3.6\n" in text and ".param vddd=1.2\n" in text
    with pytest.raises(SystemExit):
        f0_drift.conditioned(".temp 27\n", 27, 3.3)
