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
    lines = trip.sweep_params(40, handover=True, done_start=1.08, done_stop=-0.01, done_step=-0.02).splitlines()
    assert lines[:5] == [".param trim_code=40", ".csparam handover=1", ".csparam done_start=1.08",
                         ".csparam done_stop=-0.01", ".csparam done_step=-0.02"]
    lines = trip.sweep_params(8, handover=True, done_start=0.58, done_stop=0.539995, done_step=-5e-6).splitlines()
    assert lines[2:5] == [".csparam done_start=0.58", ".csparam done_stop=0.539995", ".csparam done_step=-5e-06"]


def test_sweep_params_carry_the_temperature_sweep():
    lines = trip.sweep_params(7, start_c=110.0, stop_c=30.0, step_c=-0.25).splitlines()
    assert ".csparam handover=0" in lines
    assert lines[-3:] == [".csparam sweep_start=110", ".csparam sweep_stop=30", ".csparam sweep_step=-0.25"]


def supply_env(tmp_path):
    import types
    return types.SimpleNamespace(root=ROOT, folder=tmp_path, header="header.spice",
                                 netlist=str(ROOT / "tests" / "cases" / "npn_tiny.spice"))


def supply_points(values, vrefs):
    return {"sweep": values, "v(vref)": vrefs, "ptat_ua": [0.49] * len(values), "ab_mv": [0.6] * len(values),
            "v(vdd)": values}


def test_supply_sweep_that_stops_is_filled_back_from_its_far_end(tmp_path, monkeypatch):
    decks, sweeps = {}, []

    def fake_simulate(folder, name, text, newton_only=True):
        decks[name] = text
        (folder / "state.ic").write_text(".ic v(vref) = 0.4715\n")

    def fake_sweep(folder, name, text, columns, start, stop, step):
        decks[name] = text
        sweeps.append((name, start, stop, step))
        if name == "sweep_down":
            return supply_points([1.32, 1.31, 1.30], [0.4718, 0.4717, 0.4716]), True
        return supply_points([1.27, 1.28, 1.29, 1.30], [0.4713, 0.4714, 0.4715, 0.4716]), False

    monkeypatch.setattr(supply, "simulate", fake_simulate)
    monkeypatch.setattr(supply, "run_sweep", fake_sweep)
    table = supply.run(supply_env(tmp_path), "down", 1.32, 1.27)
    assert table["sweep"] == [1.32, 1.31, 1.30, 1.29, 1.28, 1.27]
    assert sweeps[1][0] == "fill_down"
    assert sweeps[1][1:3] == (1.27, 1.30)
    assert sweeps[1][3] == pytest.approx(0.01)
    assert ".param supply_end=1.27" in decks["ramp_down"]
    assert ".ic v(vref)=0.4715" in decks["ramp_down"]
    lines = decks["fill_down"].splitlines()
    dc = next(index for index, line in enumerate(lines) if line.startswith("dc vdd"))
    assert lines[dc - 1] == "alter @q.xdut.xpair.xq2.qnpn13g2[off] = 1"
    assert "alter" not in decks["sweep_down"]


def test_supply_fill_on_another_branch_or_stopped_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(supply, "simulate", lambda folder, name, text, newton_only=True: (
        folder / "state.ic").write_text(".ic v(vref) = 0.4715\n"))
    for fill, stopped in (([0.4713, 0.4714, 0.4715, 0.4736], False), ([0.4713, 0.4714, 0.4715, 0.4716], True)):
        def fake_sweep(folder, name, text, columns, start, stop, step, fill=fill, stopped=stopped):
            if name == "sweep_down":
                return supply_points([1.32, 1.31, 1.30], [0.4718, 0.4717, 0.4716]), True
            return supply_points([1.27, 1.28, 1.29, 1.30], fill), stopped

        monkeypatch.setattr(supply, "run_sweep", fake_sweep)
        with pytest.raises(BenchError):
            supply.run(supply_env(tmp_path), "down", 1.32, 1.27)
