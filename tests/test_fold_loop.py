import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import fold_loop  # noqa: E402
import measure  # noqa: E402

REFERENCE = (ROOT / "analog" / "reference.sp").read_text()
FOLD1 = "xmo1c na n1c m1 vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
FOLD2 = "xmo2c nbq n2c m2 vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u"


def bare(text):
    """Lines without comments, as signoff writes the netlist."""
    return "\n".join(line.split(";")[0].rstrip() for line in text.splitlines()) + "\n"


def test_open_folds_known_answer():
    before = bare(REFERENCE).splitlines()
    after = fold_loop.open_folds(bare(REFERENCE))[0].splitlines()
    assert len(after) == len(before) + 4
    first = before.index(FOLD1)
    assert after[first:first + 3] == [
        FOLD1.replace(" na ", " fold1 "),
        "vfold1 fold1 na dc 0 ac 0",
        "ifold1 0 na dc 0 ac 0",
    ]
    second = before.index(FOLD2) + 2
    assert after[second:second + 3] == [
        FOLD2.replace(" nbq ", " fold2 "),
        "vfold2 fold2 nbq dc 0 ac 0",
        "ifold2 0 nbq dc 0 ac 0",
    ]
    kept = after[:first] + after[first + 3:second] + after[second + 3:]
    assert kept == [line for line in before if line not in (FOLD1, FOLD2)]


def test_open_folds_keeps_a_continued_line_whole():
    text = ".subckt reference na nbq\n" + "\n".join([
        "xmo1c na n1c m1 vss sg13_lv_nmos",
        "+ w=1u l=16u",
        FOLD2,
        ".ends",
    ]) + "\n"
    assert fold_loop.open_folds(text)[0].splitlines()[1:5] == [
        "xmo1c fold1 n1c m1 vss sg13_lv_nmos",
        "+ w=1u l=16u",
        "vfold1 fold1 na dc 0 ac 0",
        "ifold1 0 na dc 0 ac 0",
    ]


@pytest.mark.parametrize("text", [
    "",
    bare(REFERENCE).replace(".subckt reference", ".subckt ref"),
    bare(REFERENCE).replace(FOLD2 + "\n", ""),
    bare(REFERENCE).replace(FOLD1, FOLD1 + "\n" + FOLD1),
    bare(REFERENCE).replace(FOLD1, FOLD1.replace(" na ", " nb ")),
    bare(REFERENCE).replace(FOLD1, FOLD1.replace("n1c m1", "m1 n1c")),
    bare(REFERENCE).replace(FOLD1, FOLD1.replace("sg13_lv_nmos", "sg13_lv_pmos")),
    bare(REFERENCE).replace(FOLD1, "*" + FOLD1),
    bare(REFERENCE).replace(FOLD2, FOLD2 + "\nrx fold2 vss 1"),
    bare(REFERENCE) + bare(REFERENCE),
])
def test_open_folds_refuses_a_netlist_without_its_folds(text):
    with pytest.raises(measure.BenchError):
        fold_loop.open_folds(text)


def test_open_folds_looks_inside_the_reference_only():
    text = bare(REFERENCE).replace(FOLD1 + "\n", "") + ".subckt startup na\n" + FOLD1 + "\n.ends\n"
    with pytest.raises(measure.BenchError):
        fold_loop.open_folds(text)


FREQUENCIES = [10 ** (exponent / 20) for exponent in range(0, 181)]


def single_pole(gain, pole_hz, sign=1):
    return [sign * gain / (1 + 1j * frequency / pole_hz) for frequency in FREQUENCIES]


def test_loop_figures_single_pole_known_answer():
    figures = fold_loop.loop_figures(FREQUENCIES, single_pole(100.0, 1e3))
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["crossover_khz"] == pytest.approx(100.0, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(90.6, abs=0.1)


def test_loop_figures_two_poles_known_answer():
    # poles at 1 khz and 100 khz: crossover at 78.6 khz, where the phase is -127.4 deg
    loop = [100.0 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e5)) for frequency in FREQUENCIES]
    figures = fold_loop.loop_figures(FREQUENCIES, loop)
    assert figures["crossover_khz"] == pytest.approx(78.6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(52.6, abs=0.3)


def test_loop_figures_under_unity_has_no_margin():
    figures = fold_loop.loop_figures(FREQUENCIES, single_pole(0.5, 1e3))
    assert sorted(figures) == ["dc_gain_db", "dc_phase_deg", "peak_gain_db"]
    assert figures["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["peak_gain_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("loop", [
    single_pole(100.0, 1e3, sign=-1),
    single_pole(0.5, 1e3, sign=-1),
    [0.5 * (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e5) for frequency in FREQUENCIES],
    [value + 2 / (1 + ((frequency - 1e6) / 1e5) ** 2) for value, frequency in zip(single_pole(100.0, 1e3), FREQUENCIES)],
    single_pole(100.0, 1e9),
    single_pole(100.0, 1e3)[:-1],
])
def test_loop_figures_refuse_a_loop_without_one_falling_crossing(loop):
    with pytest.raises(measure.BenchError):
        fold_loop.loop_figures(FREQUENCIES, loop)


def test_smallest_margin_leaves_out_a_loop_under_unity():
    loops = {"fold1": {"phase_margin_deg": 61.0}, "fold2": {"dc_gain_db": -3.0}, "main": {"phase_margin_deg": 57.2}}
    assert fold_loop.smallest_margin(loops) == 57.2
    with pytest.raises(measure.BenchError):
        fold_loop.smallest_margin({"fold2": {"dc_gain_db": -3.0}})


def toy_loop(frequency):
    return 1e-3 / (1 / 1e6 + 1 / 3e6 + 2j * math.pi * frequency * 1e-9)


def test_fold_with_the_gate_held_in_ngspice(tmp_path):
    deck = tmp_path / "fold_toy.sp"
    deck.write_text((CASES / "fold_toy.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    names = measure.LOOP_VECTORS + fold_loop.GATE_VECTORS + ("fold1_out", "fold1_in", "fold1_current")
    table = measure.read_loop(tmp_path / "fold1.txt", names)
    held = fold_loop.held(table, "fold1")
    for frequency, *readings in zip(held["frequency"], *(held[name] for name in measure.LOOP_VECTORS)):
        assert measure.return_ratio(*readings) == pytest.approx(toy_loop(frequency), rel=1e-3)
    figures = fold_loop.fold_gain(tmp_path / "fold1.txt", "fold1")
    assert figures["dc_gain_db"] == pytest.approx(57.5, abs=0.05)
    assert figures["crossover_khz"] == pytest.approx(159.2, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(90.0, abs=0.5)
    # the main loop closed turns the fold's return ratio negative, as at node a of the reference
    assert figures["closed_dc_ratio"] == pytest.approx(-2.0, rel=0.01)


def test_held_refuses_a_main_run_that_leaves_the_gate():
    table = {"frequency": [1.0], "probe_out": [1.0], "probe_in": [-0.5], "probe_current": [0.2],
             "gate_out": [0.1], "gate_current": [0.1], "main_gate": [0.0],
             "fold1_out": [0.3], "fold1_in": [0.3], "fold1_current": [0.1]}
    with pytest.raises(measure.BenchError):
        fold_loop.held(table, "fold1")


def test_held_known_answer_and_sign():
    table = {"frequency": [1.0], "probe_out": [1.0], "probe_in": [-0.5], "probe_current": [0.2],
             "gate_out": [0.5], "gate_current": [-1.0], "main_gate": [2.0],
             "fold1_out": [0.4], "fold1_in": [0.2], "fold1_current": [0.1]}
    held = fold_loop.held(table, "fold1")
    assert held["probe_out"] == pytest.approx([0.9])
    assert held["probe_in"] == pytest.approx([-0.55])
    assert held["probe_current"] == pytest.approx([0.25])


def test_largest_move_names_the_node():
    before = ".nodeset v(vref)=0.4716\n.nodeset v(xdut.na)=0.6182"
    after = ".nodeset v(vref)=0.4717\n.nodeset v(xdut.na)=0.6170"
    move, node = fold_loop.largest_move(before, after)
    assert move == pytest.approx(1.2e-3)
    assert node == "xdut.na"
    with pytest.raises(measure.BenchError):
        fold_loop.largest_move(before, ".nodeset v(vref)=0.4717")


def test_largest_move_leaves_out_inner_nodes_of_the_start_up():
    before = ".nodeset v(vref)=0.4716\n.nodeset v(xdut.xref.n1c)=0.6647\n.nodeset v(xdut.xstart.k1)=0.4920"
    after = ".nodeset v(vref)=0.4716\n.nodeset v(xdut.xref.n1c)=0.6650\n.nodeset v(xdut.xstart.k1)=0.6926"
    move, node = fold_loop.largest_move(before, after)
    assert move == pytest.approx(0.3e-3)
    assert node == "xdut.xref.n1c"
    with pytest.raises(measure.BenchError):
        fold_loop.largest_move(".nodeset v(xcmp.nand)=0", ".nodeset v(xcmp.nand)=0")


def test_largest_move_leaves_out_start_up_and_unnamed_nets_of_a_flat_core():
    before = (".nodeset v(xdut.xref_n1c)=0.6647\n.nodeset v(xdut.xstart_k1)=0.9395\n"
              ".nodeset v(xdut.net_120_6_86)=0.0417\n.nodeset v(xdut.xres_l2_217)=0.4752")
    after = (".nodeset v(xdut.xref_n1c)=0.6642\n.nodeset v(xdut.xstart_k1)=1.1859\n"
             ".nodeset v(xdut.net_120_6_86)=0\n.nodeset v(xdut.xres_l2_217)=0.4754")
    move, node = fold_loop.largest_move(before, after)
    assert move == pytest.approx(0.5e-3)
    assert node == "xdut.xref_n1c"


def test_gain_margin_three_poles_known_answer():
    # three poles at 10 khz: phase -180 deg at sqrt(3) x 10 khz, where |1 + j sqrt(3)|^3 = 8
    loop = [100.0 / (1 + 1j * frequency / 1e4) ** 3 for frequency in FREQUENCIES]
    figures = fold_loop.loop_figures(FREQUENCIES, loop)
    assert figures["phase_crossover_khz"] == pytest.approx(17.32, rel=0.02)
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(100.0 / 8.0), abs=0.2)
    assert figures["gain_margin_bounded"] == 0.0


def test_gain_margin_is_bounded_by_the_last_point_where_the_phase_never_reaches_180_deg():
    figures = fold_loop.loop_figures(FREQUENCIES, single_pole(100.0, 1e3))
    assert figures["gain_margin_bounded"] == 1.0
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(100.0 / 1e6), abs=0.1)


def test_smallest_gain_margin_picks_the_worst_in_either_order():
    assert fold_loop.smallest_gain_margin({"fold1": {"gain_margin_db": 9.0}, "main": {"gain_margin_db": 15.0}}) == 9.0
    assert fold_loop.smallest_gain_margin({"fold1": {"gain_margin_db": 15.0}, "main": {"gain_margin_db": 9.0}}) == 9.0
    with pytest.raises(measure.BenchError):
        fold_loop.smallest_gain_margin({"fold2": {"dc_gain_db": -3.0}})


EXTRACTED = """* reference, extracted
.subckt reference en na nb nbq vref ltop vgo pbf pbp vdd vss
X19 m2 n2c nbq vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=16u pre_layout=0
X20 na n1c m1 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=16u pre_layout=0
X21 na n1c vss vss sg13_lv_nmos w=1u l=16u
C5 na vss 12f
.ends
"""


def test_open_folds_finds_extracted_devices_by_their_nodes_either_way_round():
    after = fold_loop.open_folds(EXTRACTED)[0].splitlines()
    assert "X20 fold1 n1c m1 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=16u pre_layout=0" in after
    assert "X19 m2 n2c fold2 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=16u pre_layout=0" in after
    assert "C5 na vss 12f" in after
    assert "X21 na n1c vss vss sg13_lv_nmos w=1u l=16u" in after


FLAT_CORE = """* core, extracted
.subckt core en code0 code1 code2 code3 tap vref pbp pbf vgo ready vdd vss
X7 na xref_n1c xref_m1 vss sg13_lv_nmos w=1u l=16u
X8 xref_m2 xref_n2c nbq vss sg13_lv_nmos w=1u l=16u
.ends
"""


def test_open_folds_opens_a_flat_extracted_core_with_probes_at_the_core_level():
    text, prefix = fold_loop.open_folds(FLAT_CORE)
    lines = text.splitlines()
    assert prefix == "xdut."
    assert "X7 fold1 xref_n1c xref_m1 vss sg13_lv_nmos w=1u l=16u" in lines
    assert "vfold2 fold2 nbq dc 0 ac 0" in lines
    assert fold_loop.open_folds(EXTRACTED)[1] == "xdut.xref."
