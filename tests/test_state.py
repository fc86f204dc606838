import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import state  # noqa: E402
from measure import BenchError  # noqa: E402


def test_nodesets_from_a_written_state():
    text = state.nodesets((CASES / "state_tiny.ic").read_text())
    assert text.splitlines() == [
        ".nodeset v(vdd)=1.2",
        ".nodeset v(xdut.na)=0.618206",
        ".nodeset v(xdut.xstart.hif)=3.73813e-07",
        ".nodeset v(xdut.xref.xq1a.s1)=-1.5e-09",
    ]


@pytest.mark.parametrize("text", [
    "",
    "* Intermediate Transient Solution\n* Recorded at simulation time: 0.0003\n",
    ".ic v(vdd) = 1.2\n.ic v(na = 0.6\n",
    ".ic v(vdd) = 1.2\nv(na) 0.6\n",
    ".ic v(vdd) = one\n",
    ".ic v(vdd) = nan\n",
    ".ic v(vdd) =\n",
])
def test_nodesets_refuse_an_empty_or_garbled_state(text):
    with pytest.raises(BenchError):
        state.nodesets(text)


def test_read_state_needs_the_file(tmp_path):
    with pytest.raises(BenchError):
        state.read_state(tmp_path)
    (tmp_path / state.STATE_FILE).write_text(".ic v(vref) = 0.47\n")
    assert state.read_state(tmp_path) == ".nodeset v(vref)=0.47"


def test_faults_see_every_fallback_after_newton():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nvref_v = 0.47\n"
    assert len(state.faults(log)) == 2
    assert state.faults(log, newton_only=False) == []
    for line in ("Note: Transient op started", "Warning: singular matrix:  check node x",
                 "doAnalyses: TRAN:  Timestep too small", "Warning: vc3: has no value, DC 0 assumed",
                 "Note: Starting source stepping", "dc simulation(s) aborted"):
        assert state.faults(line), line


def test_points_of_a_sweep():
    assert state.points(27, 90, 0.25) == 253
    assert state.points(110, 30, 0.25) == 321
    assert state.points(1.32, 1.0, 0.01) == 33


@pytest.mark.parametrize("start, stop, step", [(27, 90, 0.4), (27, 90, 0), (27, 90, -0.25)])
def test_points_refuse_a_broken_sweep(start, stop, step):
    with pytest.raises(BenchError):
        state.points(start, stop, step)


def test_read_table_known_answer():
    table = state.read_table(CASES / "sweep_tiny.txt", ["v(xdut.comp)", "v(xdut.vref)"], 3)
    assert table["sweep"] == [27.0, 27.25, 27.5]
    assert table["v(xdut.vref)"] == [0.47, 0.4701, 0.4702]
    assert table["v(xdut.comp)"][2] == 1.19


def test_read_table_refuses_a_short_sweep_or_a_missing_column(tmp_path):
    with pytest.raises(BenchError):
        state.read_table(CASES / "sweep_tiny.txt", ["v(xdut.vref)"], 4)
    with pytest.raises(BenchError):
        state.read_table(CASES / "sweep_tiny.txt", ["v(xdut.tap)"], 3)
    with pytest.raises(BenchError):
        state.read_table(tmp_path / "absent.txt", ["v(xdut.vref)"], 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" temp-sweep v(xdut.vref)\n 27 0.47\n 27.25 -nan\n")
    with pytest.raises(BenchError):
        state.read_table(garbled, ["v(xdut.vref)"], 2)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(BenchError):
        state.read_table(tmp_path / "empty.txt", ["v(xdut.vref)"], 0)


def test_deck_carries_the_nodesets_before_the_body(tmp_path):
    (tmp_path / "body.inc").write_text("vdd vdd 0 1.2\n")
    text = state.deck("head.spice", "cells.spice", tmp_path / "body.inc", tmp_path,
                      ".nodeset v(vref)=0.47", title="scitrip test")
    assert text.splitlines()[:5] == ["scitrip test", ".include head.spice", ".include cells.spice",
                                     ".nodeset v(vref)=0.47", "vdd vdd 0 1.2"]


def test_read_state_takes_a_named_file(tmp_path):
    (tmp_path / state.STATE_FILE).write_text(".ic v(vref) = 0.47\n")
    with pytest.raises(BenchError):
        state.read_state(tmp_path, "handover.ic")
    (tmp_path / "handover.ic").write_text(".ic v(done) = 4.8e-09\n")
    assert state.read_state(tmp_path, "handover.ic") == ".nodeset v(done)=4.8e-09"
