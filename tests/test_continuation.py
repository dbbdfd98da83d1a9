import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bandpass  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "continuation"


def test_last_point_of_a_sweep():
    found = bandpass.last_point(CASES / "sweep.raw")
    assert found == {"vcm": pytest.approx(1.7986628911), "xbias.vn": pytest.approx(0.8187)}


def test_first_point_is_not_taken():
    found = bandpass.last_point(CASES / "sweep.raw")
    assert found["vcm"] > 1.7


def test_short_file_fails():
    with pytest.raises(SystemExit):
        bandpass.last_point(CASES / "short.raw")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        bandpass.last_point(CASES / "absent.raw")
