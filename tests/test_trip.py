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


def test_edge_sweep_tiles_two_coarse_steps():
    end, step = trip.edge_sweep(0.58, 0.02)
    assert end == pytest.approx(0.54)
    assert step == pytest.approx(5e-6)
    end, step = trip.edge_sweep(0.6, 1.2 / 54)
    assert end == pytest.approx(0.6 - 2.4 / 54)
    assert step <= 5e-6
    count = (0.6 - end) / step
    assert count == pytest.approx(round(count), abs=1e-6)


def test_edge_sweep_stops_at_zero():
    end, step = trip.edge_sweep(0.03, 0.02)
    assert end == 0.0
    assert step == pytest.approx(0.03 / 6000)


@pytest.mark.parametrize("edge, coarse", [(0.0, 0.02), (-0.1, 0.02), (0.5, 0.0)])
def test_edge_sweep_refuses_no_edge(edge, coarse):
    with pytest.raises(BenchError):
        trip.edge_sweep(edge, coarse)


class FakeDone:
    """Steps of done that stop once, below stop_below, unless the step is fine enough."""

    def __init__(self, folder, stop_below=None, fine_stops=False, done_low=0.0):
        self.folder, self.stop_below, self.fine_stops, self.done_low = folder, stop_below, fine_stops, done_low
        self.calls = []

    def __call__(self, folder, name, write, start, stop, step, vdd):
        self.calls.append((name, round(start, 9), round(stop, 9), round(step, 9)))
        count = round((start - stop) / step)
        sweep = [start - index * step for index in range(count + 1)]
        coarse = step > 1e-4
        if coarse and self.stop_below is not None and stop < self.stop_below < start or (
                not coarse and self.fine_stops):
            solved = [value for value in sweep if value > self.stop_below]
            return {"sweep": solved, "v(done)": [vdd] * len(solved)}, True
        (folder / f"{name}.ic").write_text(f".ic v(d_done) = {stop}\n")
        return {"sweep": sweep, "v(done)": [vdd] * count + [self.done_low]}, False


def run_handover(monkeypatch, tmp_path, fake):
    (tmp_path / "state.ic").write_text(".ic v(d_done) = 1.08\n")
    monkeypatch.setattr(trip, "step_done", fake)
    trip.handover(tmp_path, "head.spice", "cells.spice", tmp_path, 31, 1.08)
    return (tmp_path / trip.HANDOVER_FILE).read_text()


def test_handover_in_coarse_steps(monkeypatch, tmp_path):
    fake = FakeDone(tmp_path)
    assert run_handover(monkeypatch, tmp_path, fake) == ".ic v(d_done) = 0.0\n"
    assert fake.calls == [("handover", 1.08, 0.0, 0.02)]


def test_handover_steps_finely_across_a_stop(monkeypatch, tmp_path):
    fake = FakeDone(tmp_path, stop_below=0.565)
    assert run_handover(monkeypatch, tmp_path, fake) == ".ic v(d_done) = 0.0\n"
    assert fake.calls == [
        ("handover", 1.08, 0.0, 0.02),
        ("handover_to_edge", 1.08, 0.58, 0.02),
        ("handover_edge", 0.58, 0.54, 5e-06),
        ("handover_1", 0.54, 0.0, 0.02),
    ]


def test_handover_fails_where_the_fine_steps_stop(monkeypatch, tmp_path):
    with pytest.raises(BenchError):
        run_handover(monkeypatch, tmp_path, FakeDone(tmp_path, stop_below=0.565, fine_stops=True))


def test_handover_fails_when_done_stays_high(monkeypatch, tmp_path):
    with pytest.raises(BenchError):
        run_handover(monkeypatch, tmp_path, FakeDone(tmp_path, done_low=0.9))
