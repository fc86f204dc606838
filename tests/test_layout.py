import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import assembly  # noqa: E402
import capacitors  # noqa: E402
import core  # noqa: E402
import reference  # noqa: E402
import startup  # noqa: E402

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


def transistors(path, prefix="", ports=None):
    """{name: (drain, gate, source)} of the MOS lines in a netlist, ota nets renamed as in the reference."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_lv_"):
            found[prefix + words[0]] = tuple((ports or {}).get(net, net) for net in words[1:4])
    return found


def test_tables_hold_every_transistor_of_the_netlists():
    wanted = transistors(ROOT / "analog" / "reference.sp")
    wanted.update(transistors(ROOT / "analog" / "ota.sp", ports={"inp": "nb", "inm": "na", "out": "vgo"}))
    drawn = {name: (drain, gate, "vdd") for name, (drain, gate) in reference.PMOS_UNITS.items() if name != "dummy"}
    drawn.update({name: (drain, gate, source) for name, _, drain, gate, source in reference.NMOS_ROW})
    drawn.update({name: ("vdd", "x", "vdd") for name, _ in reference.BALANCE})
    drawn["xmpd"] = ("pbf", "en", "vdd")
    for name, left, gate, right in reference.PMOS_LOADS + reference.PAIR:
        drawn[name] = (left, gate, right)
    assert drawn.keys() == wanted.keys()
    for name, (drain, gate, source) in wanted.items():
        assert drawn[name][1] == gate, name
        assert {drawn[name][0], drawn[name][2]} == {drain, source}, name


def test_every_drawn_net_has_a_track():
    nets = set(reference.PORTS)
    for drain, gate in reference.PMOS_UNITS.values():
        nets |= {drain, gate}
    for _, _, *terminals in reference.NMOS_ROW:
        nets |= set(terminals)
    for _, *terminals in reference.PMOS_LOADS + reference.PAIR:
        nets |= set(terminals)
    for start, end in reference.STRINGS:
        nets |= {start, end}
    nets |= {net for _, top, bottom, _, _ in capacitors.capacitors() for net in (top, bottom)}
    assert nets <= set(reference.NETS)
    assert len(set(reference.NETS)) == len(reference.NETS)


def test_matched_pmos_row_mirrors_about_its_centre():
    row = reference.PMOS_ROW
    assert row[0] == row[-1] == "dummy"
    assert sorted(row[1:-1]) == sorted(name for name in reference.PMOS_UNITS if name != "dummy")
    for left, right in zip(row, reversed(row)):
        assert left.rstrip("12") == right.rstrip("12") or {left, right} == {"xmr", "xml"}


def test_bipolar_units_share_one_centroid():
    places = reference.Q1_PLACES
    assert len(places) == 8
    assert reference.NPN_ROWS * reference.NPN_COLUMNS - len(places) == 64
    centre = ((reference.NPN_ROWS - 1) / 2, (reference.NPN_COLUMNS - 1) / 2)
    assert sum(row for row, _ in places) / len(places) == centre[0]
    assert sum(column for _, column in places) / len(places) == centre[1]


def test_capacitors_over_the_largest_mim_are_split_into_equal_squares():
    netlist = "xcg vdd pbf cap_cmim w=90u l=90u  ; comment\nxcr vref vss cap_cmim w=30u l=30u\n"
    assert capacitors.capacitors(netlist) == [("xcg", "vdd", "pbf", 45.0, 2), ("xcr", "vref", "vss", 30.0, 1)]
    for *_, side, count in capacitors.capacitors():
        assert side * side <= capacitors.LARGEST_SIDE ** 2


def test_capacitor_that_is_not_square_is_refused():
    with pytest.raises(ValueError):
        capacitors.capacitors("xc a b cap_cmim w=40u l=20u\n")


def test_stubs_of_two_nets_too_close_are_refused():
    reference.check_clearance([(0.0, "na", 0), (0.6, "nb", 0), (0.9, "nb", 0)], 0.5)
    with pytest.raises(core.LayoutError):
        reference.check_clearance([(0.0, "na", 0), (0.4, "nb", 0)], 0.5)


def test_free_spot_keeps_clear_of_taken_places():
    assert reference.free_spot(1.0, 5.0, [1.2, 1.7]) == 2.3
    assert reference.free_spot(1.0, 5.0, []) == 1.0
    with pytest.raises(core.LayoutError):
        reference.free_spot(1.0, 1.5, [1.2])


def test_startup_netlist_is_read_whole():
    text = (ROOT / "analog" / "startup.sp").read_text()
    transistors, resistors, capacitors = startup.read_netlist()
    assert len(transistors) == text.count(" sg13_lv_")
    assert len(resistors) == 25
    assert [side for *_, side in capacitors] == [36.0] * 3
    assert all(top == "vdd" for _, top, _, _ in capacitors)


def test_startup_bulk_off_its_supply_is_refused():
    with pytest.raises(core.LayoutError):
        startup.read_netlist("xm a b c vss sg13_lv_pmos w=0.3u l=0.13u\n")


def test_divider_tap_sits_eight_units_above_vss():
    _, resistors, _ = startup.read_netlist()
    nets = startup.string_nets([unit for unit in resistors if unit[0].startswith("xrd")], "vss")
    assert len(nets) == 18
    assert nets.index("dv") == 8
    assert nets[-1] == "dtop"
    nets = startup.string_nets([unit for unit in resistors if unit[0].startswith("xrw")], "rtop")
    assert (len(nets), nets[-1]) == (9, "nref")


def test_broken_string_is_refused():
    with pytest.raises(core.LayoutError):
        startup.string_nets([("xr1", "a", "b"), ("xr2", "c", "d")], "a")


def test_nref_group_holds_every_copy_of_the_diode():
    transistors, _, _ = startup.read_netlist()
    copies = {name for name, _, _, gate, _, _ in transistors if gate == "nref"}
    assert copies == set(startup.NREF_GROUP)
    assert startup.NREF_GROUP[len(startup.NREF_GROUP) // 2] == "xmref"


def test_every_startup_size_has_a_device_cell():
    kit = (ROOT / "layout" / "kit.py").read_text()
    transistors, _, _ = startup.read_netlist()
    assert startup.cell_name("nmos", "0.3u", "20u") == "nmos_0p3_20"
    for *_, name in transistors:
        kind, width, length = name.split("_")
        size = f'("{kind}", "{width.replace("p", ".")}u", "{length.replace("p", ".")}u")'
        assert size in kit, name


def test_snap_lands_on_the_kit_grid():
    assert startup.snap(1.0024) == 1.0
    assert startup.snap(1.0026) == 1.005
    assert startup.snap(-0.0049) == -0.005


def test_tree_shift_keeps_risers_of_other_nets_apart():
    shift = assembly.tree_offset({"t0": 10.0}, {"t1": 0.0}, {}, 9.5, 12.0)
    assert shift == pytest.approx(10.9)
    assert assembly.tree_offset({"t0": 10.0}, {"t0": 0.0}, {}, 10.0, 12.0) == pytest.approx(10.0)


def test_tree_with_no_room_is_refused():
    with pytest.raises(core.LayoutError):
        assembly.tree_offset({"t0": 10.0}, {"t1": 0.0}, {"vss": 11.0}, 9.8, 10.2)
