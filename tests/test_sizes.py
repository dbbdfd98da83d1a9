import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import size  # noqa: E402

NETLIST = """.subckt cell a b vdd vss
xm1 a a vss vss sg13_hv_nmos w=4u l=2u ng=1 $ diode
xm2 b a vss vss sg13_hv_nmos w=4u l=2u ng=1 $ copy
xm3 b b vdd vdd sg13_hv_pmos w=8u l=2u ng=1 $ load
.ends
"""


def table(width=10.0):
    """An EKV-like sweep of a 10 um device: weak inversion below 0.5 V, square law above."""
    vgs = numpy.arange(0, 1.6, 0.005)
    slope = 1.3 * 0.0258
    current = 2e-6 * numpy.log1p(numpy.exp((vgs - 0.5) / (2 * slope))) ** 2
    gm = numpy.gradient(current, vgs)
    return numpy.column_stack([vgs, current, gm, gm * 0, gm * 0]), width


def tables():
    data, width = table()
    entry = {"width": width, "l2": data}
    return {"nmos": entry, "pmos": entry}


def target(**change):
    base = {"name": "cell_xm1", "type": "nmos", "l": 2, "id": 2e-6, "gm_id": 15.0, "reason": "test"}
    return base | change


def width_of(text, device):
    line = next(line for line in text.splitlines() if line.startswith(device + " "))
    return float(line.split("w=")[1].split("u")[0])


def test_width_follows_the_density_of_the_table():
    data, width = table()
    density = size.current_density(data, 15.0) / width
    assert size.size(target(), tables())[0] == pytest.approx(2e-6 / density, abs=0.01)


def test_twice_the_current_gives_twice_the_width():
    single = size.size(target(), tables())[0]
    double = size.size(target(id=4e-6), tables())[0]
    assert double == pytest.approx(2 * single, abs=0.02)


def test_lower_gm_id_gives_a_narrower_device():
    assert size.size(target(gm_id=8.0), tables())[0] < size.size(target(gm_id=15.0), tables())[0]


def test_changed_target_changes_the_netlist():
    first = size.render([target()], tables(), {"cell": NETLIST})["cell"]
    second = size.render([target(id=6e-6)], tables(), {"cell": NETLIST})["cell"]
    assert width_of(second, "xm1") == pytest.approx(3 * width_of(first, "xm1"), abs=0.03)


def test_units_size_every_copy_and_keep_the_rest():
    text = size.render([target(units={"xm1": 1, "xm2": 4})], tables(), {"cell": NETLIST})["cell"]
    assert width_of(text, "xm2") == pytest.approx(4 * width_of(text, "xm1"), abs=0.01)
    assert width_of(text, "xm3") == 8.0
    assert "$ copy" in text and text.startswith(size.MARK + "\n.subckt cell")


def test_rendering_twice_gives_the_same_text():
    once = size.render([target()], tables(), {"cell": NETLIST})["cell"]
    assert size.render([target()], tables(), {"cell": once})["cell"] == once


@pytest.mark.parametrize("change", [{"name": "cell_xm9"}, {"name": "other_xm1"}, {"gm_id": 80.0}, {"l": 3},
                                    {"units": {"xm1": 0}}])
def test_a_target_that_fits_no_device_fails(change):
    with pytest.raises(ValueError):
        size.render([target(**change)], tables(), {"cell": NETLIST})


def test_a_target_without_its_reason_fails():
    garbled = target()
    del garbled["reason"]
    with pytest.raises(ValueError):
        size.render([garbled], tables(), {"cell": NETLIST})


def test_a_device_that_stands_twice_fails():
    with pytest.raises(ValueError):
        size.render([target()], tables(), {"cell": NETLIST + NETLIST})
