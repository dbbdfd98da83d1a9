import numpy
import pytest

from measure import waveform


def write(path, stop, pairs=2):
    time = numpy.linspace(0, stop, 50)
    numpy.savetxt(path, numpy.column_stack([time, numpy.sin(time)] * pairs))


def test_whole_waveform_is_read(tmp_path):
    write(tmp_path / "w.txt", 1e-3)
    assert waveform.load(tmp_path, "w.txt", 2, 0.9e-3).shape == (50, 4)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "narrow"])
def test_bad_waveform_fails(tmp_path, case):
    if case == "garbled":
        (tmp_path / "w.txt").write_text("0 1\n1 x\n")
    elif case == "short":
        write(tmp_path / "w.txt", 0.5e-3)
    elif case == "narrow":
        write(tmp_path / "w.txt", 1e-3, pairs=1)
    with pytest.raises(SystemExit):
        waveform.load(tmp_path, "w.txt", 2, 0.9e-3)
