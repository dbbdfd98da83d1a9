import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a parallel LC band-pass whose f0 follows the code as 110 kHz ((16 + code)/24)^exponent, at Q 5, driven so that the
# coil gain v(inp, inn) is {gain}
DECK = """* trim search on a known band-pass
.param search=1 code=8 gain={gain} centre={centre} exponent={exponent}
.param f0={{centre*((16+code)/24)**exponent}}
.param twopi=6.283185307179586
.param cval={{1/((twopi*f0)**2*1m)}} rval={{5*twopi*f0*1m}}
vin inp 0 dc 0 ac {{gain}}
rinn inn 0 1
vcm vcm 0 0
rs inp bp {{rval}}
l1 bp 0 1m
c1 bp 0 {{cval}}
.control
set trim_bp = "bp"
set trim_vcm = "vcm"
.endc
.include "{search}"
.end
"""


def search(tmp_path, gain=2.5, centre=110e3, exponent=1.0):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "search.sp"
    deck.write_text(DECK.format(gain=gain, centre=centre, exponent=exponent, search=ROOT / "benches" / "trim_search.inc"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(trim_\w+) = (\S+)\s*$", done.stdout))
    return {name: float(value) for name, value in found.items()}


def test_search_finds_the_closest_code_and_its_coil_gain(tmp_path):
    found = search(tmp_path)
    # code 11 gives 123.75 kHz and code 12 128.33 kHz
    assert found["trim_code"] == 11
    assert found["trim_f0_khz"] == pytest.approx(110 * 27 / 24, rel=2e-3)
    assert found["trim_q"] == pytest.approx(5.0, rel=0.02)
    assert found["trim_coil_gain"] == pytest.approx(2.5, rel=1e-6)
    # code 8 predicts 11, and the law puts 12 at 3.33 kHz from 125 kHz against 1.25 kHz for 11, so 12 is not swept
    assert found["trim_sweeps"] == 2


def test_search_from_above_steps_down(tmp_path):
    found = search(tmp_path, gain=0.4, centre=152e3)
    # code 4 gives 126.67 kHz and code 3 120.33 kHz
    assert found["trim_code"] == 4
    assert found["trim_coil_gain"] == pytest.approx(0.4, rel=1e-6)
    assert found["trim_sweeps"] == 2


def test_search_sweeps_a_neighbour_nearly_as_close(tmp_path):
    found = search(tmp_path, centre=109.3e3)
    # code 11 gives 122.96 kHz and code 12 127.52 kHz, 2.04 and 2.52 kHz from 125 kHz, so 12 is swept to decide
    assert found["trim_code"] == 11
    assert found["trim_sweeps"] == 3


def test_search_steps_back_past_a_steeper_law(tmp_path):
    found = search(tmp_path, exponent=1.3)
    # code 11 gives 128.20 kHz and code 10 122.06 kHz, so the search steps down from the predicted code
    assert found["trim_code"] == 10
    assert found["trim_f0_khz"] == pytest.approx(110 * (26 / 24) ** 1.3, rel=2e-3)


def test_search_steps_past_a_wrong_prediction(tmp_path):
    found = search(tmp_path, exponent=0.75)
    # f0 follows the code more weakly than predicted: code 12 gives 123.47 kHz and code 13 126.74 kHz
    assert found["trim_code"] == 12
    assert found["trim_f0_khz"] == pytest.approx(110 * (28 / 24) ** 0.75, rel=2e-3)


def test_search_without_a_band_fails(tmp_path):
    found = search(tmp_path, centre=20e3)
    assert found["trim_code"] == -1
    assert found["trim_f0_khz"] == 0
    assert found["trim_coil_gain"] == 0
