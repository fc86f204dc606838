import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import optable  # noqa: E402
from measure import BenchError  # noqa: E402


def test_region_known_answers():
    assert optable.region(0.6, 0.45, 0.3, 0.2) == "strong, saturated"
    assert optable.region(0.5, 0.45, 0.1, 0.2) == "moderate, triode"
    assert optable.region(0.3, 0.45, 0.3, 0.1) == "weak, saturated"


def test_table_takes_magnitudes_and_margin():
    listed = [("xref.xma1", "sg13_lv_pmos")]
    found = {"d0_ids": -3.6e-7, "d0_vgs": -0.6, "d0_vth": -0.42, "d0_vds": -0.6, "d0_vdss": -0.17}
    row, = optable.table(listed, found)
    assert row["ids_ua"] == pytest.approx(0.36)
    assert row["overdrive_mv"] == pytest.approx(180)
    assert row["margin_mv"] == pytest.approx(430)


def test_missing_quantity_fails():
    with pytest.raises(BenchError):
        optable.table([("xref.xma1", "sg13_lv_pmos")], {"d0_ids": 1e-7, "d0_vgs": 0.5})


def rows(*margins):
    return [{"device": name, "margin_mv": margin} for name, margin in margins]


def test_smallest_margin_either_order():
    assert optable.smallest_margin(rows(("a", 40.0), ("b", -20.0))) == (-20.0, "b")
    assert optable.smallest_margin(rows(("b", -20.0), ("a", 40.0))) == (-20.0, "b")


def test_power_down_switch_left_out():
    assert optable.smallest_margin(rows(("xref.xmpd", -300.0), ("a", 25.0))) == (25.0, "a")
    with pytest.raises(BenchError):
        optable.smallest_margin(rows(("xref.xmpd", -300.0)))


def test_devices_read_from_the_netlists():
    found = optable.devices(pathlib.Path(__file__).resolve().parents[1])
    names = [name for name, _ in found]
    assert "xref.xma1" in names and "xref.xota.xm1" in names
    assert all(model in ("sg13_lv_nmos", "sg13_lv_pmos") for _, model in found)
