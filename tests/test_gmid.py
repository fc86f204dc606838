import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402

TINY = ROOT / "tests" / "cases" / "gmid_tiny.tab"
HEADER = "l_um vgs_v id_w_a_um gm_id_v gds_id_v ft_hz\n"


def write(tmp_path, text):
    path = tmp_path / "table.tab"
    path.write_text(text)
    return path


# known answers

def test_reads_every_length_and_header():
    table = gmid.Table(TINY)
    assert table.lengths_um == [1.0, 4.0]
    assert table.header["corner"] == "tt"
    assert table.header["vds"] == "0.3"


def test_width_at_gm_id_between_rows():
    # gm/ID 22.5 lies halfway between the 0.2 V and 0.3 V rows
    width, point = gmid.Table(TINY).width_um(1, 22.5, 1e-6)
    assert point["vgs_v"] == pytest.approx(0.25, rel=1e-9)
    assert point["id_w_a_um"] == pytest.approx(5.5e-8, rel=1e-9)
    assert width == pytest.approx(1e-6 / 5.5e-8, rel=1e-9)
    assert point["gds_id_v"] == pytest.approx(0.7, rel=1e-9)


def test_gm_id_above_the_peak_is_taken_on_the_strong_side():
    # 29 /V is also crossed between 0.0 V and 0.1 V, below the peak
    point = gmid.Table(TINY).curve(1).at_gm_id(29)
    assert point["vgs_v"] == pytest.approx(0.12, rel=1e-9)


def test_other_length_gives_its_own_answer():
    point = gmid.Table(TINY).curve(4).at_gm_id(21)
    assert point["vgs_v"] == pytest.approx(0.3, rel=1e-9)
    assert point["id_w_a_um"] == pytest.approx(1.1e-8, rel=1e-9)


def test_gate_voltage_from_current_density():
    point = gmid.Table(TINY).curve(1).at_current_density(5.5e-7)
    assert point["vgs_v"] == pytest.approx(0.4, rel=1e-9)
    assert point["gm_id_v"] == pytest.approx(15, rel=1e-9)


# interpolation order

@pytest.mark.parametrize("x, y", [
    ([1.0, 2.0, 4.0], [10.0, 20.0, 40.0]),
    ([4.0, 2.0, 1.0], [40.0, 20.0, 10.0]),
])
def test_interpolation_in_both_orders(x, y):
    assert gmid.interpolate(x, y, 3.0) == pytest.approx(30.0, rel=1e-12)
    assert gmid.interpolate(x, y, 1.5) == pytest.approx(15.0, rel=1e-12)


def test_interpolation_falling_ordinate():
    assert gmid.interpolate([0.1, 0.3], [30.0, 10.0], 0.25) == pytest.approx(15.0, rel=1e-12)
    assert gmid.interpolate([0.3, 0.1], [10.0, 30.0], 0.25) == pytest.approx(15.0, rel=1e-12)


def test_interpolation_refuses_folded_or_outside_abscissa():
    with pytest.raises(gmid.TableError):
        gmid.interpolate([1.0, 3.0, 2.0], [1.0, 2.0, 3.0], 2.5)
    with pytest.raises(gmid.TableError):
        gmid.interpolate([1.0, 2.0], [1.0, 2.0], 2.5)


def test_gm_id_out_of_range_raises():
    with pytest.raises(gmid.TableError):
        gmid.Table(TINY).curve(1).at_gm_id(40)


def test_length_not_swept_raises():
    with pytest.raises(gmid.TableError):
        gmid.Table(TINY).curve(2)


# bad input

def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.Table(tmp_path / "absent.tab")
    with pytest.raises(gmid.TableError):
        gmid.load(tmp_path, "nmos", "tt")


@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    HEADER,
    "l_um vgs_v id_w gm_id gds_id ft\n1 0.1 1e-9 30 1 1e6\n1 0.2 1e-8 25 1 1e7\n",
    HEADER + "1 0.1 1e-9 30 1 1e6\n1 0.2 1e-8 25 1\n",
    HEADER + "1 0.1 1e-9 30 1 1e6\n1 0.2 oops 25 1 1e7\n",
    HEADER + "1 0.1 1e-9 30 1 1e6\n1 0.2 nan 25 1 1e7\n",
    HEADER + "1 0.1 1e-9 30 1 1e6\n",
])
def test_garbled_table_raises(tmp_path, text):
    with pytest.raises(gmid.TableError):
        gmid.Table(write(tmp_path, text))
