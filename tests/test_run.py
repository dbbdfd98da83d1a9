import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run  # noqa: E402


def test_hand_run_takes_the_signoff_options():
    with open(ROOT / "signoff" / "hoist_wake.toml", "rb") as file:
        setting = tomllib.load(file)["spice"]["options"]
    card = run.options()
    assert card == f".options {setting}\n"
    assert "abstol=1e-11" in card and "vntol=1e-5" in card


@pytest.mark.parametrize("text", ["[spice]\n", "[spice]\noptions = \"\"\n", "name = \"x\"\n"])
def test_config_without_options_fails(tmp_path, text):
    config = tmp_path / "x.toml"
    config.write_text(text)
    with pytest.raises(SystemExit):
        run.options(config)


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text("[spice\noptions = 1\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        run.options(config)
