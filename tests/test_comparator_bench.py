import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "block"))

import comparator_bench as bench  # noqa: E402
from measure import BenchError  # noqa: E402

SUPPLY = 1.2
PTAT, FLAT = bench.bias(27.0)


def start_row(**changes):
    row = {"v(taps)": 0.47, "v(comp)": 1e-7, "v(o1p)": 0.03, "v(o1m)": 0.34,
           "i(vcmpmeter)": 1.5 * PTAT, "i(vdacmeter)": bench.DAC_UNITS * FLAT / 2}
    row.update(changes)
    return row


def test_bias_at_27_and_110_c():
    assert bench.bias(27.0) == pytest.approx((0.343e-6, 0.733e-6))
    ptat, flat = bench.bias(110.0)
    assert ptat == pytest.approx(0.343e-6 * 383.15 / 300.15)
    assert flat == pytest.approx(0.733e-6 * 0.984894, rel=1e-5)


def test_bias_refuses_a_temperature_below_absolute_zero():
    with pytest.raises(BenchError):
        bench.bias(-300.0)


@pytest.mark.parametrize("code", [64, -1, 3.5])
def test_parameters_refuse_a_code_outside_six_bits(code):
    env = types.SimpleNamespace(temp=27.0)
    with pytest.raises(BenchError):
        bench.parameters(env, code, 0.47)


def test_parameters_carry_values_for_the_netlist_and_the_control_section():
    env = types.SimpleNamespace(temp=27.0)
    text = bench.parameters(env, 32, 0.47, span=0.0015)
    assert ".param code=32 done=0 tap_start=0.47" in text
    assert ".param span=0.0015" in text and ".csparam span=0.0015" in text


def test_start_row_of_the_intended_state_passes():
    bench.check_start(start_row(), SUPPLY, PTAT, FLAT)


@pytest.mark.parametrize("changes", [
    {"v(comp)": 1.1},
    {"v(o1p)": 0.5},
    {"v(o1m)": 0.05},
    {"i(vcmpmeter)": 3.0 * PTAT},
    {"i(vcmpmeter)": 0.75 * PTAT},
    {"i(vdacmeter)": 0.0},
])
def test_start_row_outside_the_intended_state_fails(changes):
    with pytest.raises(BenchError):
        bench.check_start(start_row(**changes), SUPPLY, PTAT, FLAT)


def test_bias_copy_that_leaves_its_stand_in_fails():
    table = {"v(taps)": [0.47, 0.48], "v(xcmp.pbc)": [0.51, 0.44], "v(pbp)": [0.52, 0.52],
             "v(xdac.pflat)": [0.50, 0.50], "v(pbf)": [0.50, 0.50]}
    with pytest.raises(BenchError):
        bench.check_bias(table)
    table["v(xcmp.pbc)"][1] = 0.51
    bench.check_bias(table)


def test_one_rising_edge_found_by_interpolation():
    taps = [0.500, 0.501, 0.502, 0.503]
    comp = [0.0, 0.2, 1.0, 1.2]
    assert bench.one_edge(taps, comp, 0.6) == pytest.approx(0.5015)


def test_falling_edge_is_read_on_a_downward_sweep():
    taps = [0.503, 0.502, 0.501, 0.500]
    comp = [1.2, 1.0, 0.2, 0.0]
    assert bench.one_edge(taps, comp, 0.6, rising=False) == pytest.approx(0.5015)
    with pytest.raises(BenchError):
        bench.one_edge(taps, comp, 0.6)


@pytest.mark.parametrize("comp", [
    [0.0, 0.0, 0.0, 0.0],
    [0.0, 1.2, 0.0, 1.2],
    [1.2, 1.0, 0.2, 0.0],
])
def test_rising_edge_refuses_none_two_or_a_fall(comp):
    with pytest.raises(BenchError):
        bench.one_edge([0.500, 0.501, 0.502, 0.503], comp, 0.6)


def test_after_keeps_the_points_from_a_tap_on():
    table = {"v(taps)": [0.47, 0.49, 0.5110, 0.5111], "v(comp)": [0, 0, 0, 1]}
    assert bench.after(table, 0.511)["v(taps)"] == [0.5110, 0.5111]
    with pytest.raises(BenchError):
        bench.after(table, 0.52)


def test_trim_figures_known_answer():
    trips = {0: 0.5126, 31: 0.5002, 32: 0.4998, 63: 0.4874}
    found = bench.trim_figures(trips)
    assert found["trim_step_mv"] == pytest.approx(25.2 / 63)
    assert found["dnl_mid_steps"] == pytest.approx(0.4 / 0.4 - 1, abs=1e-9)
    assert found["trim_reach_up_mv"] == pytest.approx(12.6)
    assert found["trim_reach_down_mv"] == pytest.approx(12.6)


def test_trim_figures_dnl_sign_follows_the_mid_codes():
    found = bench.trim_figures({0: 0.5126, 31: 0.5003, 32: 0.4998, 63: 0.4874})
    assert found["dnl_mid_steps"] == pytest.approx(0.25)
    found = bench.trim_figures({0: 0.5126, 31: 0.5001, 32: 0.4998, 63: 0.4874})
    assert found["dnl_mid_steps"] == pytest.approx(-0.25)
    assert found["dnl_mid_abs_steps"] == pytest.approx(0.25)


def test_trim_figures_refuse_swapped_ends_and_a_missing_code():
    with pytest.raises(BenchError):
        bench.trim_figures({0: 0.4874, 31: 0.5002, 32: 0.4998, 63: 0.5126})
    with pytest.raises(BenchError):
        bench.trim_figures({0: 0.5126, 31: 0.5002, 63: 0.4874})


def test_comp_state_reads_low_and_high():
    assert bench.comp_state({"x": 0.01}, "x", SUPPLY, high=False) == 0.01
    assert bench.comp_state({"x": 1.19}, "x", SUPPLY, high=True) == 1.19
    with pytest.raises(BenchError):
        bench.comp_state({"x": 0.6}, "x", SUPPLY, high=True)
    with pytest.raises(BenchError):
        bench.comp_state({"x": 0.6}, "x", SUPPLY, high=False)
    with pytest.raises(BenchError):
        bench.comp_state({}, "x", SUPPLY, high=False)


def test_slower_decision_in_both_orders():
    assert bench.slower(6.6, 7.9) == 7.9
    assert bench.slower(7.9, 6.6) == 7.9
    with pytest.raises(BenchError):
        bench.slower(0.0, 7.9)
    with pytest.raises(BenchError):
        bench.slower(6.6, float("nan"))


STALL_LOG = [
    'doAnalyses: TRAN:  Timestep too small; time = 5.85508e-06, timestep = 2.5e-20: trouble with node "pbp"',
    "tran simulation(s) aborted",
    "Error: incomplete or empty netlist",
]


def test_timestep_stall_is_a_stall():
    assert bench.stalled(STALL_LOG)


@pytest.mark.parametrize("lines", [
    [],
    STALL_LOG[1:],
    STALL_LOG + ["Warning: vsel0: has no value, DC 0 assumed"],
    ["Error: unknown subckt: xdac"],
])
def test_other_faults_are_not_a_stall(lines):
    assert not bench.stalled(lines)
