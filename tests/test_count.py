import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import count  # noqa: E402

NETLIST = """.subckt core a b vdd vss
X0 a b vss vss sg13_hv_nmos w=1u l=1u
X1 a b vdd vdd
+ sg13_hv_pmos w=2u l=1u
X2 vdd vss vdd vss sg13_hv_pmos w=1u l=1u
C0 a vss 1f
X3 a vss rppd w=0.5u l=10u
.ends
"""


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "count.py"), str(path)], capture_output=True, text=True)


def test_counts_every_mos_and_nothing_else():
    assert count.count(NETLIST) == 3


def test_within_budget_passes(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    done = run(path)
    assert done.returncode == 0 and "PASS, 3 MOS" in done.stdout


def test_over_budget_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("".join(f"X{n} a b vss vss sg13_hv_nmos w=1u l=1u\n" for n in range(501)))
    done = run(path)
    assert done.returncode == 1 and "FAIL, 501 MOS" in done.stdout


def test_missing_or_empty_extraction_fails(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("no netlist here\n")
    done = run(garbled)
    assert done.returncode != 0 and "FAIL" in done.stderr
