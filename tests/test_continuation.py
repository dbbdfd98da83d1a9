import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bandpass  # noqa: E402

HEAD = """Title: * supply continuation
Plotname: DC transfer characteristic
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(vcm)\tvoltage
\t2\ti(vsup)\tcurrent
\t3\tv(xbias.vn)\tvoltage
\t4\tv(n.xfilter.x1.nsg13_hv_nmos#bi)\tvoltage
Values:
"""
FIRST = " 0\t2.7\n\t1.3496\n\t-2.0e-05\n\n\t0.816\n\t0.1\n\n"
LAST = " 1\t3.6\n\t1.7986628911\n\t-2.5e-05\n\t0.8187\n\t0.2\n"


def raw(tmp_path, text):
    path = tmp_path / "continuation.raw"
    path.write_text(text)
    return path


def test_last_point_of_a_sweep(tmp_path):
    found = bandpass.last_point(raw(tmp_path, HEAD + FIRST + LAST))
    assert found == {"vcm": pytest.approx(1.7986628911), "xbias.vn": pytest.approx(0.8187)}


def test_short_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        bandpass.last_point(raw(tmp_path, HEAD + FIRST + LAST.rsplit("\n", 3)[0] + "\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bandpass.last_point(tmp_path / "absent.raw")


def test_power_up_ramps_every_source():
    text = bandpass.ramped(bandpass.deck("power-up", "header", "netlist", bandpass.POWER_UP, 8))
    ramps = [line for line in text.splitlines() if "pwl(0 0 10u" in line]
    assert len(ramps) == 6
    assert "vsup vdd 0 pwl(0 0 10u {vsup})" in ramps


def test_power_up_without_a_supply_line_fails():
    text = bandpass.deck("power-up", "header", "netlist", bandpass.POWER_UP, 8).replace("vsup vdd 0 {vsup}\n", "")
    with pytest.raises(SystemExit):
        bandpass.ramped(text)
