import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stability  # noqa: E402


def subcircuit(text, name):
    found = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends {name}$", text)
    assert found, name
    return found[1].split(), found[2]


def test_follower_pin_taken_out_of_the_bias_and_the_receiver():
    text = stability.follower_open()
    ports, body = subcircuit(text, "bias_open")
    assert ports[-2:] == ["bgood", "follower_inn"]
    assert "xbuffer middle_tap follower_inn vcm buffer_bias vdd vss pd pdb vcmbuf" in body
    assert "vcm vcm buffer_bias" not in body
    ports, body = subcircuit(text, "receiver_open")
    assert ports[-2:] == ["vcm", "follower_inn"]
    assert re.search(r"(?m)^xbias .* vcm bgood follower_inn bias_open$", body)


def test_a_pattern_missing_from_the_netlist_fails(monkeypatch):
    monkeypatch.setattr(stability, "FOLLOWER_PIN", "xbuffer middle_tap vcm vcm other_bias vdd vss pd pdb vcmbuf")
    with pytest.raises(SystemExit, match="0 times"):
        stability.follower_open()
