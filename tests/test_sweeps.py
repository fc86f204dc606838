import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
import trip  # noqa: E402
from measure import BenchError  # noqa: E402


def test_sweeps_from_each_corner_cover_30_to_90_c():
    assert trip.sweeps(27.0) == [("sweep_up", 90.0, 0.25)]
    assert trip.sweeps(0.0) == [("sweep_up", 90.0, 0.25)]
    assert trip.sweeps(110.0) == [("sweep_down", 30.0, -0.25)]
    assert trip.sweeps(58.0) == [("sweep_up", 90.0, 0.25), ("sweep_down", 30.0, -0.25)]


def test_sweeps_end_on_a_whole_step_past_the_range():
    assert trip.sweeps(27.1) == [("sweep_up", pytest.approx(90.1), 0.25)]


def temperature_table(vrefs, tops, supplies=None):
    count = len(vrefs)
    return {"sweep": [30.0 + index for index in range(count)], "v(xdut.vref)": vrefs,
            "v(xdut.xcore.t0)": tops, "v(vdd)": supplies or [1.2] * count}


def test_check_sweep_passes_the_intended_state():
    trip.check_sweep(temperature_table([0.47, 0.471], [0.52, 0.53]), 1.2)


@pytest.mark.parametrize("table", [
    temperature_table([0.47, 0.96], [0.52, 1.19]),
    temperature_table([0.47, 0.47], [0.52, 0.0]),
    temperature_table([0.47, 0.47], [0.52, 0.53], [1.2, 0.0]),
])
def test_check_sweep_refuses_a_jump_or_a_lost_supply(table):
    with pytest.raises(BenchError):
        trip.check_sweep(table, 1.2)


def supply_table(vrefs, ptats, supplies=(1.08, 1.09)):
    return {"sweep": list(supplies), "v(vref)": vrefs, "ptat_ua": ptats, "v(vdd)": list(supplies)}


def test_supply_check_passes_and_refuses():
    supply.check_sweep(supply_table([0.47, 0.47], [0.33, 0.33]))
    with pytest.raises(BenchError):
        supply.check_sweep(supply_table([0.47, 0.47], [0.33, 3.3]))
    with pytest.raises(BenchError):
        supply.check_sweep(supply_table([0.47, 0.02], [0.33, 0.33]))
    table = supply_table([0.47, 0.47], [0.33, 0.33])
    table["v(vdd)"] = [1.08, 0.0]
    with pytest.raises(BenchError):
        supply.check_sweep(table)


def test_handover_steps_done_down_from_the_supply():
    lines = trip.sweep_params(40, handover=True, vdd=1.08).splitlines()
    assert lines[:4] == [".param trim_code=40", ".csparam handover=1", ".csparam done_start=1.08",
                         ".csparam done_step=-0.02"]


def test_sweep_params_carry_the_temperature_sweep():
    lines = trip.sweep_params(7, start_c=110.0, stop_c=30.0, step_c=-0.25).splitlines()
    assert ".csparam handover=0" in lines
    assert lines[-3:] == [".csparam sweep_start=110", ".csparam sweep_stop=30", ".csparam sweep_step=-0.25"]
