import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402


def test_schematic_core_is_renamed_and_keeps_its_devices(tmp_path):
    text = model.schematic_core(tmp_path).read_text()
    original = "".join((model.ROOT / "ip" / name).read_text() for name in ("dvcccta.spice", "filter_core.spice"))
    names = set(re.findall(r"(?m)^\.subckt\s+(\S+)", original))
    assert {"filter_core", "dvcccta", "conveyor"} <= names
    assert set(re.findall(r"(?m)^\.subckt\s+(\S+)", text)) == {name + model.SUFFIX for name in names}
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert len(instances) == len([line for line in original.splitlines() if line.lower().startswith("x")])
    for words in instances:
        plain = [word for word in words if "=" not in word and not word.startswith(("$", ";"))]
        assert not any(word in names for word in plain)
    # nodes and sizes stay as drawn
    assert "xc1 bp vcm cap_cmim w=81.6u l=81.6u" in text
    assert "xd2 bp vcm vcm lowpass vcm lp vcm vcm ib1_2 ib2_2 vcm vdd vss pd dvcccta_schematic" in text


def test_card_lists_every_figure():
    card = model.card({"filter_f0": 130.57e3, "slicer_rise": 0.3538})
    assert card == "filter_f0=130570 slicer_rise=0.3538"
