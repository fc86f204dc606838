import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "layout_ladder_open.patch"


def test_units_are_those_of_the_committed_netlist():
    committed = []
    for line in (ROOT / "analog" / "ladder.sp").read_text().splitlines():
        if line.startswith("xr"):
            committed.append(tuple(line.split()[1:3]))
    assert committed
    assert core.ladder_units() == committed


def test_ports_come_from_the_subckt_line():
    ports = core.ladder_ports()
    assert ports[:4] == ["na", "nb", "nbq", "vref"]
    assert ports[-1] == "vss"
    assert len(ports) == 21


def test_unit_of_another_size_is_refused(monkeypatch):
    netlist = ".subckt ladder na vss\nxr1 na vss vss rppd w=1u l=40u ; unit\n.ends\n"
    monkeypatch.setattr(core.sizing, "build", lambda: netlist)
    with pytest.raises(core.LayoutError):
        core.ladder_units()


def test_missing_subckt_line_is_refused(monkeypatch):
    monkeypatch.setattr(core.sizing, "build", lambda: "xr1 na vss vss rppd w=0.5u l=40u\n")
    with pytest.raises(core.LayoutError):
        core.ladder_ports()


def test_chain_joins_runs_at_shared_ends():
    units = [("n", "p"), ("p", "q"), ("n", "r"), ("r", "s")]
    assert core.chain(units) == [("q", "p"), ("p", "n"), ("n", "r"), ("r", "s")]


def test_chain_turns_a_run_to_meet_the_next():
    assert core.chain([("x", "y"), ("p", "q"), ("q", "x")]) == [("y", "x"), ("x", "q"), ("q", "p")]


def test_chain_keeps_every_unit_of_the_ladder_once():
    units = core.ladder_units()
    sequence = core.chain(units)
    assert sorted(tuple(sorted(unit)) for unit in sequence) == sorted(tuple(sorted(unit)) for unit in units)


def test_ladder_sequence_passes_its_check():
    core.check_sequence(core.chain(core.ladder_units()))


def test_units_listed_out_of_order_are_refused():
    sequence = core.chain([("a", "b"), ("c", "d"), ("b", "c")])
    with pytest.raises(core.LayoutError):
        core.check_sequence(sequence)


def test_orient_puts_shared_nodes_on_one_side():
    assert core.orient([("a", "b"), ("b", "c"), ("c", "d")], 3) == [("a", "b"), ("c", "b"), ("c", "d")]
    assert core.orient([("a", "b"), ("a", "b"), ("b", "c")], 3) == [("a", "b"), ("a", "b"), ("c", "b")]


def test_orient_faces_the_shared_node_across_a_row_end():
    assert core.orient([("a", "b"), ("b", "c")], 1) == [("a", "b"), ("b", "c")]
    assert core.orient([("a", "b"), ("c", "b")], 1) == [("a", "b"), ("b", "c")]


def test_neighbours_in_a_row_share_their_node_on_one_side():
    sequence = core.chain(core.ladder_units())
    columns = -(-len(sequence) // core.ROWS)
    sides = core.orient(sequence, columns)
    for index in range(1, len(sides)):
        if index % columns == 0:
            continue
        shared = set(sides[index - 1]) & set(sides[index])
        for net in shared:
            assert (sides[index - 1][0] == net == sides[index][0]
                    or sides[index - 1][1] == net == sides[index][1]), (index, net)


def test_tree_has_two_switches_into_every_node():
    order = core.tree_order()
    assert len(order) == 30
    outputs = {}
    for level, source, drain, side in order:
        outputs.setdefault(drain, []).append(side)
    assert outputs["tap"] == ["a", "b"]
    assert all(sides == ["a", "b"] for sides in outputs.values())
    inputs = [source for level, source, _, _ in order if level == 1]
    assert inputs == [f"t{n}" for n in range(16)]


def test_fault_patch_applies_and_says_what_it_is():
    assert FAULT.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(FAULT)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
