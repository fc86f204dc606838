import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trip  # noqa: E402
from measure import BenchError  # noqa: E402


def test_trim_code_reads_a_six_bit_code():
    assert trip.trim_code({"trim_code": 31.0}) == 31
    assert trip.trim_code({"trim_code": 0.0}) == 0
    assert trip.trim_code({"trim_code": 63.0}) == 63


@pytest.mark.parametrize("value", [64.0, -1.0, 31.5])
def test_trim_code_refuses_impossible_codes(value):
    with pytest.raises(BenchError):
        trip.trim_code({"trim_code": value})


def test_trim_code_missing_fails():
    with pytest.raises(BenchError):
        trip.trim_code({"done_ms": 0.4})


def test_expand_writes_out_root_and_nested_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("r1 a 0 1k\n")
    (tmp_path / "outer.inc").write_text("* outer\n.include $ROOT/inner.inc\nd1 $ROOT/lib.so\n")
    text = trip.expand(tmp_path / "outer.inc", tmp_path)
    assert text.splitlines() == ["* outer", "r1 a 0 1k", f"d1 {tmp_path}/lib.so"]
    assert "$ROOT" not in text


def test_deck_orders_header_cells_and_body(tmp_path):
    (tmp_path / "body.inc").write_text("vdd vdd 0 1.2\n")
    text = trip.deck("head.spice", "cells.spice", tmp_path / "body.inc", tmp_path, ".param trim_code=5")
    lines = text.splitlines()
    assert lines[1:5] == [".include head.spice", ".include cells.spice", ".param trim_code=5", "vdd vdd 0 1.2"]
    assert lines[-1] == ".end"



def test_residual_at_the_trip_known_answer_and_sign():
    temps = [57.0, 57.25, 57.5, 57.75]
    vrefs = [0.4700] * 4
    taps = [0.4690, 0.4694, 0.4698, 0.4702]
    assert trip.residual_at(temps, taps, vrefs, 57.5) == pytest.approx(-0.2, abs=1e-9)
    assert trip.residual_at(temps, [2 * 0.47 - tap for tap in taps], vrefs, 57.5) == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(BenchError):
        trip.residual_at(temps, taps, vrefs, 60.0)
