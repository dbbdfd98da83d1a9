import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def drawn(folder, boxes, name="case"):
    """A GDS of one cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    """A substrate tie: p+ active with a contact, outside any well."""
    return [(rules.ACTIV, x, y, x + 1, y + 0.4), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 0.6), (rules.CONT, x + 0.4, y + 0.12, x + 0.56, y + 0.28)]


def found(path):
    return sorted({rule for rule, _, _ in rules.check(path)[2]})


def nplus(x, y, width=2.0, height=2.0):
    return [(rules.ACTIV, x, y, x + width, y + height)]


def test_nplus_just_inside_the_reach_passes(tmp_path):
    # its far end lies 19.9 um from the tie
    assert found(drawn(tmp_path, tie(0, 0) + nplus(3, 0, width=17.9, height=0.4))) == []


def test_nplus_just_beyond_the_reach_fails(tmp_path):
    # its far end lies 20.2 um from the tie
    assert found(drawn(tmp_path, tie(0, 0) + nplus(3, 0, width=18.2, height=0.4))) == ["LU.b"]


def test_nplus_far_beyond_the_reach_fails(tmp_path):
    assert found(drawn(tmp_path, tie(0, 0) + nplus(41, 0))) == ["LU.b"]


def test_every_part_of_a_long_nplus_area_counts(tmp_path):
    assert found(drawn(tmp_path, tie(0, 0) + nplus(2, 0, width=30))) == ["LU.b"]


def test_the_reach_is_euclidean(tmp_path):
    # 15 um across and 15 um up is 21.2 um away, though each offset alone is within 20 um
    assert found(drawn(tmp_path, tie(0, 0) + nplus(16, 15.4, 1, 1))) == ["LU.b"]


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    assert found(drawn(tmp_path, nplus(0, 0) + [(rules.NWELL, -1, -1, 3, 3)])) == []


def test_a_tie_without_contact_is_no_tie(tmp_path):
    boxes = [box for box in tie(0, 0) if box[0] != rules.CONT] + nplus(3, 0)
    assert found(drawn(tmp_path, boxes)) == ["LU.b"]


def test_a_tie_inside_a_well_is_no_tie(tmp_path):
    boxes = tie(0, 0) + [(rules.NWELL, -1, -1, 2, 2)] + nplus(5, 0)
    assert found(drawn(tmp_path, boxes)) == ["LU.b"]


def pair(layer, width, space, run, other=0.3):
    """A line of the given width and a second line beside it over the given run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other)]


@pytest.mark.parametrize("layer, width, space, run, rule", [
    (METAL1, 0.31, 0.21, 2.0, "M1.e"),
    (METAL1, 0.31, 0.11, 2.0, "M1.e"),
    (METAL2, 0.4, 0.23, 2.0, "M2.e"),
    (METAL3, 10.1, 0.5, 10.5, "M3.f"),
    (TOPMETAL2, 5.1, 4.9, 51.0, "TM2.bR"),
])
def test_narrow_space_beside_a_wide_line_fails(tmp_path, layer, width, space, run, rule):
    assert found(drawn(tmp_path, pair(layer, width, space, run))) == [rule]


@pytest.mark.parametrize("layer, width, space, run", [
    (METAL1, 0.31, 0.22, 2.0),   # at the space
    (METAL1, 0.3, 0.19, 2.0),    # not wider than 0.3 um
    (METAL1, 0.31, 0.21, 1.0),   # run not above 1 um
    (METAL2, 0.4, 0.24, 2.0),
    (METAL3, 10.1, 0.6, 10.5),
    (METAL3, 10.1, 0.5, 9.9),    # run not above 10 um, so only 0.24 um applies
    (TOPMETAL2, 5.1, 5.0, 51.0),
    (TOPMETAL2, 5.1, 4.9, 49.0),
])
def test_space_at_or_outside_the_rule_passes(tmp_path, layer, width, space, run):
    assert found(drawn(tmp_path, pair(layer, width, space, run))) == []


def test_the_wide_line_may_be_either_one(tmp_path):
    boxes = [(METAL2, 0, 0, 2, 0.3), (METAL2, 0, 0.53, 2, 0.98)]
    assert found(drawn(tmp_path, boxes)) == ["M2.e"]
    boxes = [(METAL2, 0, 0, 2, 0.45), (METAL2, 0, 0.68, 2, 0.98)]
    assert found(drawn(tmp_path, boxes)) == ["M2.e"]


def run_script(*words):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, words)], capture_output=True, text=True)


def test_script_passes_a_clean_case(tmp_path):
    done = run_script(drawn(tmp_path, tie(0, 0) + nplus(3, 0)))
    assert done.returncode == 0 and "PASS, 0 violations" in done.stdout


def test_script_fails_and_names_the_rule(tmp_path):
    done = run_script(drawn(tmp_path, pair(METAL1, 0.31, 0.21, 2.0)))
    assert done.returncode == 1 and "M1.e: 1 violations" in done.stdout


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path / "none.gds").returncode == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert run_script(path).returncode == 2


def test_unknown_cell_fails(tmp_path):
    assert run_script(drawn(tmp_path, tie(0, 0)), "--cell", "nocell").returncode == 2
