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


COLUMNS = ("v(xdut.comp)", "v(xdut.vref)", "v(xdut.tap)", "v(xdut.xcore.t0)", "v(vdd)")


def sweep_file(path, temps, comps=None):
    comps = comps or [0.0] * len(temps)
    lines = [" temp-sweep " + " ".join(COLUMNS)]
    for temp, comp in zip(temps, comps):
        lines.append(f" {temp:.6e} {comp:.6e} 4.7e-01 4.6e-01 5.5e-01 1.2e+00")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_partial_table_reads_the_points_before_the_stop(tmp_path):
    table = state.partial_table(sweep_file(tmp_path / "s.txt", [27.0, 27.25, 27.5]), COLUMNS, 27.0, 0.25)
    assert table["sweep"] == [27.0, 27.25, 27.5]
    down = state.partial_table(sweep_file(tmp_path / "d.txt", [110.0, 109.75]), COLUMNS, 110.0, -0.25)
    assert down["sweep"] == [110.0, 109.75]


@pytest.mark.parametrize("temps", [[27.0, 27.5, 27.75], [27.0, 26.75], [27.0]])
def test_partial_table_refuses_points_off_the_grid_or_too_few(tmp_path, temps):
    with pytest.raises(BenchError):
        state.partial_table(sweep_file(tmp_path / "s.txt", temps), COLUMNS, 27.0, 0.25)


def test_partial_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        state.partial_table(tmp_path / "none.txt", COLUMNS, 27.0, 0.25)
    garbled = tmp_path / "g.txt"
    garbled.write_text(" temp-sweep " + " ".join(COLUMNS) + "\n 27 x 1 1 1 1\n 27.25 y 1 1 1 1\n")
    with pytest.raises(BenchError):
        state.partial_table(garbled, COLUMNS, 27.0, 0.25)


def test_only_the_solver_stop_counts_as_a_stop():
    stop = ["Error: The operating point could not be simulated successfully.",
            "doAnalyses: Too many iterations without convergence", "dc simulation(s) aborted"]
    assert state.stopped_only(stop)
    assert not state.stopped_only(stop + ["Warning: vc3: has no value, DC 0 assumed"])
    assert not state.stopped_only([])


def test_singular_matrix_counts_only_beside_a_stop():
    singular = "Warning: singular matrix:  check node n.xdut.xcore.x11.nsg13_lv_pmos#GP"
    stop = ["Error: The operating point could not be simulated successfully.",
            "doAnalyses: Too many iterations without convergence", "dc simulation(s) aborted"]
    assert state.stopped_only([singular] + stop)
    assert not state.stopped_only([singular])
    assert not state.stopped_only([singular, "Warning: vc3: has no value, DC 0 assumed"])


def test_singular_jacobian_abort_is_a_stop():
    stop = ["Warning: singular matrix:  check node xdut.net_74_7_83",
            "Error: The operating point could not be simulated successfully.",
            "doAnalyses: matrix is singular", "dc simulation(s) aborted"]
    assert state.stopped_only(stop)
    assert not state.stopped_only(stop + ["Warning: vc3: has no value, DC 0 assumed"])
    assert not state.stopped_only(["doAnalyses: matrix is singular", "Error: nokit model not found"])


def test_joined_keeps_the_first_sweep_before_the_window_in_both_directions():
    up = {"sweep": [50.0, 50.25, 50.5, 50.75], "v": [1, 2, 3, 4]}
    fine = {"sweep": [50.25, 50.26, 50.27], "v": [20, 21, 22]}
    assert state.joined(up, fine, 50.25) == {"sweep": [50.0, 50.25, 50.26, 50.27], "v": [1, 20, 21, 22]}
    down = {"sweep": [60.0, 59.75, 59.5], "v": [1, 2, 3]}
    window = {"sweep": [59.75, 59.74], "v": [20, 21]}
    assert state.joined(down, window, 59.75) == {"sweep": [60.0, 59.75, 59.74], "v": [1, 20, 21]}


def grid(start, stop, step):
    count = round((stop - start) / step) + 1
    return [round(start + index * step, 6) for index in range(count)]


def test_covered_sweep_goes_on_past_a_stop_with_finer_steps(monkeypatch):
    calls = []

    def fake(folder, name, text, columns, start, stop, step):
        calls.append((name, start, stop, step))
        values = grid(start, stop, step)
        if name == "up":
            values = grid(50.0, 52.5, 0.25)
        return {"sweep": values, "v": values}, state.STOPPED_SWEEP if name == "up" else state.DONE_SWEEP

    monkeypatch.setattr(state, "sweep_outcome", fake)
    table = state.covered_sweep("run", "up", lambda *sweep: "", ("v",), 50.0, 60.0, 0.25, lambda part: None)
    assert calls[1] == ("up_retry1", 52.0, 60.0, 0.05)
    assert len(calls) == 2
    assert table["sweep"] == grid(50.0, 51.75, 0.25) + grid(52.0, 60.0, 0.05)


def test_covered_sweep_retries_downwards_and_fails_when_every_retry_stops(monkeypatch):
    calls = []

    def fake(folder, name, text, columns, start, stop, step):
        calls.append((name, start, step))
        values = grid(start, stop, step)[:20]
        return {"sweep": values, "v": values}, state.STOPPED_SWEEP

    monkeypatch.setattr(state, "sweep_outcome", fake)
    with pytest.raises(BenchError):
        state.covered_sweep("run", "down", lambda *sweep: "", ("v",), 110.0, 30.0, -0.25, lambda part: None)
    assert [name for name, start, step in calls] == ["down", "down_retry1", "down_retry2", "down_retry3", "down_retry4"]
    assert calls[1][1:] == (pytest.approx(105.75), pytest.approx(-0.05))
    # every retry starts on its own step's grid from the stop, at or before the point it backs off to
    for name, start, step in calls[1:]:
        steps = (30.0 - start) / step
        assert steps == pytest.approx(round(steps))
    assert calls[2][2] == pytest.approx(-0.01)


def test_covered_sweep_takes_its_own_retry_steps_in_volts(monkeypatch):
    calls = []

    def fake(folder, name, text, columns, start, stop, step):
        calls.append((name, start, step))
        values = grid(start, stop, step)
        if name == "down":
            values = grid(1.32, 1.04, -0.01)
        return {"sweep": values, "v": values}, state.STOPPED_SWEEP if name == "down" else state.DONE_SWEEP

    monkeypatch.setattr(state, "sweep_outcome", fake)
    table = state.covered_sweep("run", "down", lambda *sweep: "", ("v",), 1.32, 1.0, -0.01, lambda part: None,
                                retry_steps=(0.005, 0.002), fine_before=0.02)
    assert calls[1][0] == "down_retry1"
    assert calls[1][1:] == (pytest.approx(1.06), pytest.approx(-0.005))
    assert table["sweep"][-1] == pytest.approx(1.0)
    assert len(table["sweep"]) == 26 + 13


def test_covered_sweep_pads_each_deck_by_half_a_step(monkeypatch):
    written = []
    monkeypatch.setattr(state, "sweep_outcome", lambda folder, name, text, columns, start, stop, step: (
        {"sweep": grid(start, stop, step), "v": grid(start, stop, step)}, state.DONE_SWEEP))
    state.covered_sweep("run", "up", lambda *sweep: written.append(sweep) or "", ("v",), 54.0, 56.0, 0.05,
                        lambda part: None)
    assert written == [(54.0, pytest.approx(56.025), 0.05)]


def set_env(monkeypatch, **values):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


def test_signoff_env_reads_the_corner(monkeypatch, tmp_path):
    set_env(monkeypatch, dir=str(tmp_path), header="h.spice", netlist="n.spice", vdd="1.08", temp="110")
    env = state.signoff_env(corner=True)
    assert (env.folder, env.header, env.netlist, env.vdd, env.temp) == (tmp_path, "h.spice", "n.spice", 1.08, 110.0)


@pytest.mark.parametrize("values", [
    {"dir": "run", "header": "h.spice"},
    {"dir": "run", "header": "h.spice", "netlist": "n.spice", "vdd": "1.2"},
    {"dir": "run", "header": "h.spice", "netlist": "n.spice", "vdd": "1,2", "temp": "27"},
])
def test_signoff_env_missing_or_garbled_fails(monkeypatch, values):
    set_env(monkeypatch, **values)
    with pytest.raises(BenchError):
        state.signoff_env(corner=True)


def test_report_prints_figures_and_fails_on_an_error(capsys):
    assert state.report("bench", lambda: {"trip8_c": 58.25, "smallest margin at": "xref.xmo1c"}) == 0
    assert capsys.readouterr().out.splitlines() == ["trip8_c = 58.25", "# smallest margin at: xref.xmo1c"]

    def broken():
        raise BenchError("no sweep")
    assert state.report("bench", broken) == 1
    assert "bench: no sweep" in capsys.readouterr().err


def test_run_sweep_keeps_the_points_before_a_singular_abort(tmp_path, monkeypatch):
    log = ("Warning: singular matrix:  check node xdut.net_74_7_83\n"
           "Error: The operating point could not be simulated successfully.\n"
           "doAnalyses: matrix is singular\ndc simulation(s) aborted\n")
    rows = " temp-sweep " + " ".join(COLUMNS) + "\n 27 1 2 3 4 5\n 27.5 1 2 3 4 5\n 28 1 2 3 4 5\n"

    def fake(folder, name, text, newton_only=True):
        (tmp_path / f"{name}.log").write_text(log)
        (tmp_path / state.SWEEP_FILE).write_text(rows)
        raise BenchError(f"{name}: failed")

    monkeypatch.setattr(state, "simulate", fake)
    table, stopped = state.run_sweep(tmp_path, "sweep", "", COLUMNS, 27.0, 90.0, 0.5)
    assert stopped
    assert table["sweep"] == [27.0, 27.5, 28.0]

    log = log.replace("dc simulation(s) aborted", "Error: nokit.lib not found")
    with pytest.raises(BenchError):
        state.run_sweep(tmp_path, "sweep", "", COLUMNS, 27.0, 90.0, 0.5)


def test_state_as_initial_conditions():
    text = state.nodesets((CASES / "state_tiny.ic").read_text(), ".ic")
    assert text.splitlines()[:2] == [".ic v(vdd)=1.2", ".ic v(xdut.na)=0.618206"]


def test_npn_paths_follow_the_hierarchy_from_the_deck():
    body = "vdd vdd 0 1.2\nxdut a b 0 core\nxcmp a b comparator ; no npn\n"
    paths = state.npn_paths((CASES / "npn_tiny.spice").read_text(), body)
    assert paths == ["q.xdut.x674.qnpn13g2", "q.xdut.xpair.xq1.qnpn13g2", "q.xdut.xpair.xq2.qnpn13g2"]
    assert state.initially_off(paths[:2]).splitlines() == [
        "alter @q.xdut.x674.qnpn13g2[off] = 1", "alter @q.xdut.xpair.xq1.qnpn13g2[off] = 1"]


def test_npn_paths_refuse_a_deck_without_one():
    with pytest.raises(BenchError):
        state.npn_paths((CASES / "npn_tiny.spice").read_text(), "xcmp a b comparator\n")
    with pytest.raises(BenchError):
        state.npn_paths(".subckt core a\nxbroken\n.ends\n", "xdut a core\n")


def test_before_analysis_puts_lines_ahead_of_the_sweep():
    text = ".control\noption gminsteps=0\ndc vdd 1.0 1.045 0.01\nwrdata sweep.txt v(vref)\n.endc\n"
    placed = state.before_analysis(text, "alter @q.x1.qnpn13g2[off] = 1")
    assert placed.splitlines()[2:4] == ["alter @q.x1.qnpn13g2[off] = 1", "dc vdd 1.0 1.045 0.01"]
    with pytest.raises(BenchError):
        state.before_analysis(".control\n.endc\n", "alter x")
    with pytest.raises(BenchError):
        state.before_analysis("dc vdd 1 2 0.1\ndc vdd 2 1 -0.1\n", "alter x")


def test_closed_appends_the_fill_in_the_sweeps_direction():
    down = {"sweep": [1.32, 1.31, 1.30], "v(vref)": [0.4718, 0.4717, 0.4716]}
    fill = {"sweep": [1.27, 1.28, 1.29, 1.30], "v(vref)": [0.4713, 0.4714, 0.4715, 0.471601]}
    table = state.closed(down, fill, "v(vref)", 1e-5)
    assert table["sweep"] == [1.32, 1.31, 1.30, 1.29, 1.28, 1.27]
    assert table["v(vref)"] == [0.4718, 0.4717, 0.4716, 0.4715, 0.4714, 0.4713]


@pytest.mark.parametrize("fill", [
    {"sweep": [1.28, 1.29, 1.30], "v(vref)": [0.4714, 0.4715, 0.4736]},
    {"sweep": [1.28, 1.29], "v(vref)": [0.4714, 0.4715]},
])
def test_closed_refuses_another_branch_or_a_gap(fill):
    down = {"sweep": [1.32, 1.31, 1.30], "v(vref)": [0.4718, 0.4717, 0.4716]}
    with pytest.raises(BenchError):
        state.closed(down, fill, "v(vref)", 1e-5)


def test_noted_only_needs_singular_notes_and_nothing_else():
    singular = "Warning: singular matrix:  check node xdut.t4"
    assert state.noted_only([singular, singular])
    assert not state.noted_only([])
    assert not state.noted_only([singular, "doAnalyses: Too many iterations without convergence"])
    assert not state.noted_only([singular, "Note: Starting dynamic gmin stepping"])


def fake_simulate(tmp_path, log, rows):
    def fake(folder, name, text, newton_only=True):
        (tmp_path / f"{name}.log").write_text(log)
        (tmp_path / state.SWEEP_FILE).write_text(rows)
        if state.faults(log):
            raise BenchError(f"{name}: failed")
        return log
    return fake


def test_sweep_outcome_tells_a_noted_sweep_from_a_stop(tmp_path, monkeypatch):
    rows = " temp-sweep " + " ".join(COLUMNS) + "\n 27 1 2 3 4 5\n 27.5 1 2 3 4 5\n 28 1 2 3 4 5\n"
    noted = "No. of Data Rows : 3\nWarning: singular matrix:  check node xdut.t4\n"
    monkeypatch.setattr(state, "simulate", fake_simulate(tmp_path, noted, rows))
    table, outcome = state.sweep_outcome(tmp_path, "sweep", "", COLUMNS, 27.0, 28.0, 0.5)
    assert outcome == state.NOTED_SWEEP
    assert table["sweep"] == [27.0, 27.5, 28.0]
    with pytest.raises(BenchError):
        state.run_sweep(tmp_path, "sweep", "", COLUMNS, 27.0, 28.0, 0.5)

    monkeypatch.setattr(state, "simulate", fake_simulate(tmp_path, "No. of Data Rows : 3\n", rows))
    assert state.sweep_outcome(tmp_path, "sweep", "", COLUMNS, 27.0, 28.0, 0.5)[1] == state.DONE_SWEEP

    # a noted sweep that lost points is no table
    monkeypatch.setattr(state, "simulate", fake_simulate(tmp_path, noted, rows))
    with pytest.raises(BenchError):
        state.sweep_outcome(tmp_path, "sweep", "", COLUMNS, 27.0, 29.0, 0.5)


def test_covered_sweep_tries_the_next_step_from_the_start_of_a_noted_sweep(monkeypatch):
    calls = []

    def fake(folder, name, text, columns, start, stop, step):
        calls.append((name, start, step))
        values = grid(start, stop, step)
        if name == "up":
            return {"sweep": grid(27.0, 61.0, 0.5), "v": grid(27.0, 61.0, 0.5)}, state.STOPPED_SWEEP
        if name == "up_retry1":
            return {"sweep": values, "v": values}, state.NOTED_SWEEP
        return {"sweep": values, "v": values}, state.DONE_SWEEP

    monkeypatch.setattr(state, "sweep_outcome", fake)
    table = state.covered_sweep("run", "up", lambda *sweep: "", ("v",), 27.0, 90.0, 0.5, lambda part: None)
    assert [name for name, start, step in calls] == ["up", "up_retry1", "up_retry2"]
    assert calls[1][1:] == (pytest.approx(60.5), pytest.approx(0.05))
    assert calls[2][1:] == (pytest.approx(60.5), pytest.approx(0.01))
    assert table["sweep"] == grid(27.0, 60.0, 0.5) + grid(60.5, 90.0, 0.01)


def test_covered_sweep_fails_when_every_sweep_is_noted(monkeypatch):
    def fake(folder, name, text, columns, start, stop, step):
        values = grid(start, stop, step)
        return {"sweep": values, "v": values}, state.NOTED_SWEEP

    monkeypatch.setattr(state, "sweep_outcome", fake)
    with pytest.raises(BenchError):
        state.covered_sweep("run", "up", lambda *sweep: "", ("v",), 27.0, 90.0, 0.5, lambda part: None)
