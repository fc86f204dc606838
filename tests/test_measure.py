import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def test_figures_reads_numbers():
    found = measure.figures("note: x\nsettle_us = 13.403\nflag_code3 = 1\n")
    assert found == {"settle_us": 13.403, "flag_code3": 1.0}


def test_figures_refuses_garbled_value():
    with pytest.raises(measure.BenchError):
        measure.figures("settle_us = 1.2.3\n")


def test_figures_refuses_empty_value():
    with pytest.raises(measure.BenchError):
        measure.figures("trip8_c = \n")


def test_figures_refuses_nan():
    with pytest.raises(measure.BenchError):
        measure.figures("trip8_c = nan\n")


def test_required_missing_fails():
    with pytest.raises(measure.BenchError):
        measure.required({"en_start_us": 3.0}, "supply_start_us")


def test_settle_takes_the_slower_start_in_both_orders():
    assert measure.settle({"supply_start_us": 11.0, "en_start_us": 4.0}) == {"settle_us": 11.0}
    assert measure.settle({"supply_start_us": 4.0, "en_start_us": 11.0}) == {"settle_us": 11.0}


def test_kick_episodes_counts_each_pulse():
    vdd = [1.2] * 9
    assert measure.kick_episodes(vdd, [0, 1.2, 1.2, 0, 0, 1.2, 0, 1.1, 0]) == 3
    assert measure.kick_episodes(vdd, [0] * 9) == 0
    assert measure.kick_episodes(vdd, [1.2] * 9) == 1


def test_kick_episodes_thresholds_follow_the_supply():
    # 0.65 v is above half of 1.2 v but under half of 1.32 v; a dip to 0.4 v ends a pulse only at 1.32 v
    kick = [0, 0.65, 0.4, 0.65, 0]
    assert measure.kick_episodes([1.2] * 5, kick) == 1
    assert measure.kick_episodes([1.32] * 5, [0, 0.7, 0.3, 0.7, 0]) == 2
    assert measure.kick_episodes([1.32] * 5, kick) == 0


def test_kick_episodes_ignore_the_unpowered_ramp():
    vdd = [0.1, 0.2, 0.25, 0.6, 1.2, 1.2]
    kick = [0.1, 0.2, 0.0, 0.6, 1.2, 0.0]
    assert measure.kick_episodes(vdd, kick) == 1
    with pytest.raises(measure.BenchError):
        measure.kick_episodes(vdd, kick[:-1])


def test_kick_figures_take_the_worst_start_in_both_orders():
    few = ([0, 1e-7], [1.2, 1.2], [1.2, 0.0], [0.05, 0.42])
    many = ([0, 1e-7, 2e-7], [1.2] * 3, [1.2, 0.0, 1.2], [-0.3, 0.12, 0.1])
    for starts in ([few, many], [many, few]):
        figures = measure.kick_figures(starts)
        assert figures["kick_episodes"] == 2
        assert figures["q1_vbc_max_mv"] == pytest.approx(420.0)
        assert figures["q1_vbc_settled_mv"] == pytest.approx(420.0)
    settled = ([0, 1e-7], [1.2, 1.2], [0.0, 0.0], [0.42, -0.05])
    for starts in ([settled, many], [many, settled]):
        assert measure.kick_figures(starts)["q1_vbc_settled_mv"] == pytest.approx(100.0)
    with pytest.raises(measure.BenchError):
        measure.kick_figures([])


def test_read_traces_known_file(tmp_path):
    write_start(tmp_path / "start.dat", [0.5, 1.2], [1.0, 0.1], [0.3, -0.1])
    time, vdd, kick, vbc = measure.read_traces(tmp_path / "start.dat", 3)
    assert time == pytest.approx([0, 1e-7])
    assert vdd == [0.5, 1.2] and kick == [1.0, 0.1] and vbc == [0.3, -0.1]


def test_read_traces_refuses_bad_files(tmp_path):
    with pytest.raises(measure.BenchError):
        measure.read_traces(tmp_path / "missing.dat", 3)
    cases = {
        "garbled": "0 1 0 x 0 1\n1e-7 1 1e-7 1 1e-7 1\n",
        "short": "0 1 0 1\n1e-7 1 1e-7 1\n",
        "skewed": "0 1 0 1 0 1\n1e-7 1 2e-7 1 1e-7 1\n",
        "backwards": "1e-7 1 1e-7 1 1e-7 1\n0 1 0 1 0 1\n",
        "single": "0 1 0 1 0 1\n",
        "infinite": "0 1 0 inf 0 1\n1e-7 1 1e-7 1 1e-7 1\n",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.dat"
        path.write_text(text)
        with pytest.raises(measure.BenchError):
            measure.read_traces(path, 3)


@pytest.mark.parametrize("phase, margin", [
    (-120.0, 60.0),
    (55.6, 124.4),
    (-300.0, -120.0),
    (-190.0, -10.0),
    (0.0, 180.0),
])
def test_phase_margin_known_answers(phase, margin):
    assert measure.phase_margin(phase) == pytest.approx(margin, abs=1e-9)


def typical_flags():
    # die at 27 c: codes 0 and 1 above threshold, 2 and 3 within 5 c, 4 to 15 below
    return [1, 1, 1, 0] + [0] * 12


def test_flag_errors_none_at_typical():
    assert measure.flag_errors(27.0, typical_flags()) == (0, 14)


def test_flag_errors_counts_a_swapped_pair():
    flags = typical_flags()
    flags[1], flags[4] = 0, 1
    assert measure.flag_errors(27.0, flags) == (2, 14)


def test_flag_errors_inverted_sense_fails_every_counted_code():
    flags = [1 - flag for flag in typical_flags()]
    assert measure.flag_errors(27.0, flags) == (14, 14)


def test_flag_errors_guard_band_is_exclusive():
    # 5 c from a threshold is not counted; 5.5 c is
    assert measure.flag_errors(27.0, [1] * 16)[1] == 14
    assert measure.flag_errors(110.0, [1] * 16) == (0, 16)
    assert measure.flag_errors(0.0, [0] * 16) == (0, 16)
    assert measure.flag_errors(0.0, [1] * 16) == (16, 16)


def test_flag_errors_refuses_short_or_odd_input():
    with pytest.raises(measure.BenchError):
        measure.flag_errors(27.0, [0] * 15)
    with pytest.raises(measure.BenchError):
        measure.flag_errors(27.0, [0] * 15 + [0.5])


def run_command(tmp_path, command, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), command],
                          env=env, capture_output=True, text=True)


def write_start(path, vdd, kick, vbc, step=1e-7):
    rows = [f"{n * step:.6e} {a} {n * step:.6e} {b} {n * step:.6e} {c}" for n, (a, b, c) in enumerate(zip(vdd, kick, vbc))]
    path.write_text("\n".join(rows) + "\n")


def test_command_prints_the_figures(tmp_path):
    write_start(tmp_path / "kick_supply.dat", [1.2] * 4, [0, 1.2, 0, 0], [-0.2, 0.31, 0.1, 0.0])
    write_start(tmp_path / "kick_en.dat", [1.2] * 6, [0, 1.2, 0, 1.2, 0, 0], [-0.5, 0.2, 0.25, 0.1, 0.0, 0.12])
    result = run_command(tmp_path, "settle", "supply_start_us = 11.4\nen_start_us = 13.4\n")
    assert result.returncode == 0
    assert result.stdout == "settle_us = 13.4\nkick_episodes = 2\nq1_vbc_max_mv = 310\nq1_vbc_settled_mv = 120\n"


def test_command_fails_without_a_log(tmp_path):
    assert run_command(tmp_path, "settle", None).returncode != 0


def test_command_fails_without_the_start_traces(tmp_path):
    write_start(tmp_path / "kick_supply.dat", [1.2] * 4, [0, 1.2, 0, 0], [0.0] * 4)
    result = run_command(tmp_path, "settle", "supply_start_us = 11.4\nen_start_us = 13.4\n")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_refuses_a_start_that_stopped_short(tmp_path):
    write_start(tmp_path / "kick_supply.dat", [1.2] * 4, [0, 1.2, 0, 0], [0.0] * 4)
    write_start(tmp_path / "kick_en.dat", [1.2] * 4, [0, 1.2, 0, 0], [0.0] * 4)
    result = run_command(tmp_path, "settle", (ROOT / "tests" / "cases" / "startup_stopped.log").read_text())
    assert result.returncode != 0
    assert result.stdout == ""
    assert "en_start_us" in result.stderr


def test_command_fails_on_a_missing_figure(tmp_path):
    result = run_command(tmp_path, "flags", "die_c = 27\nflag_code0 = 1\n")
    assert result.returncode != 0
    assert result.stdout == ""


FALLING_STEP = {"step_applies": 1.0, "step_flag_before": 1.0, "step_flag_after": 0.0, "step_hold_before": 1.0,
                "step_hold_after": 0.0, "step_margin_before_mv": 15.2, "step_margin_after_mv": -10.1,
                "step_decision_us": 1.8, "step_edge_ns": 40.0}


def test_flags_refuses_a_missing_sample():
    found = {"die_c": 27.0, **{f"flag_code{code}": float(flag) for code, flag in enumerate(typical_flags())},
             **FALLING_STEP}
    assert measure.flags(found) == {"codes_counted": 14, "flag_errors": 0, "hysteresis_engaged": 1}
    found["flag_code9"] = -2.0
    with pytest.raises(measure.BenchError):
        measure.flags(found)


def test_flags_refuses_a_run_without_the_falling_step():
    found = {"die_c": 27.0, **{f"flag_code{code}": float(flag) for code, flag in enumerate(typical_flags())}}
    with pytest.raises(measure.BenchError):
        measure.flags(found)
    found["step_applies"] = 1.0
    with pytest.raises(measure.BenchError):
        measure.flags(found)


def test_flags_without_a_step_at_a_cold_die():
    found = {"die_c": 0.0, "step_applies": 0.0, **{f"flag_code{code}": 0.0 for code in range(16)}}
    assert measure.flags(found) == {"codes_counted": 16, "flag_errors": 0}


def test_intended_state_passes_the_operating_point():
    measure.intended_state(0.473, ptat_ua=0.34)
    measure.intended_state(0.473, ladder_top_v=0.52)


@pytest.mark.parametrize("vref, ptat", [(0.94, 0.34), (0.002, 0.34), (0.473, 4.8), (0.473, 0.0), (0.473, -0.34)])
def test_intended_state_refuses_saturated_dead_and_swapped_sign(vref, ptat):
    with pytest.raises(measure.BenchError):
        measure.intended_state(vref, ptat_ua=ptat)


def test_intended_state_refuses_ladder_top_at_the_rail():
    with pytest.raises(measure.BenchError):
        measure.intended_state(0.47, ladder_top_v=1.05)


def test_intended_state_needs_exactly_one_current_figure():
    with pytest.raises(measure.BenchError):
        measure.intended_state(0.47)
    with pytest.raises(measure.BenchError):
        measure.intended_state(0.47, ptat_ua=0.34, ladder_top_v=0.5)


def toy_loop(frequency):
    """Loop gain of tests/cases/loop_toy.sp: 1 ms into 1 Mohm parallel with 3 Mohm and 1 nF."""
    return 1e-3 / (1 / 1e6 + 1 / 3e6 + 2j * math.pi * frequency * 1e-9)


def toy_readings(frequency, amplifier=1e-3 * 1e6):
    """Probe readings of the toy loop, an amplifier of gain -A with 1 Mohm output into the driven side."""
    driven = 1 / (1 / 3e6 + 2j * math.pi * frequency * 1e-9)
    ratio = driven / 1e6
    # voltage run: out - in = 1, in = out-side current through the driven impedance
    probe_in = 1 / -(amplifier + 1 / ratio + 1)
    probe_out = 1 + probe_in
    # current run: 1 A into the driven side, the probe carries what the amplifier returns
    node = 1 / (1 / driven + (1 + amplifier) / 1e6)
    probe_current = -(1 + amplifier) * node / 1e6
    return probe_out, probe_in, probe_current


def test_return_ratio_known_answer():
    for frequency in (1.0, 212.0, 1e4):
        assert measure.return_ratio(*toy_readings(frequency)) == pytest.approx(toy_loop(frequency), rel=1e-9)


def test_return_ratio_of_the_toy_deck_in_ngspice(tmp_path):
    deck = tmp_path / "loop_toy.sp"
    deck.write_text((CASES / "loop_toy.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    table = measure.read_loop(tmp_path / "loop.txt")
    for frequency, *readings in zip(table["frequency"], *(table[name] for name in measure.LOOP_VECTORS)):
        assert measure.return_ratio(*readings) == pytest.approx(toy_loop(frequency), rel=1e-3)
    figures = measure.loop_gain(table)
    assert figures["dc_gain_db"] == pytest.approx(57.5, abs=0.05)
    assert figures["crossover_khz"] == pytest.approx(159.2, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(90.0, abs=0.5)


def single_pole(gain, pole_hz, frequencies, sign=1):
    return [sign * gain / (1 + 1j * frequency / pole_hz) for frequency in frequencies]


FREQUENCIES = [10 ** (exponent / 20) for exponent in range(20, 161)]


def test_loop_figures_single_pole_known_answer():
    figures = measure.loop_figures(FREQUENCIES, single_pole(100.0, 1e3, FREQUENCIES))
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["crossover_khz"] == pytest.approx(100.0, rel=0.01)
    assert figures["phase_at_crossover_deg"] == pytest.approx(-89.4, abs=0.1)
    assert figures["phase_margin_deg"] == pytest.approx(90.6, abs=0.1)


def test_loop_figures_follow_the_phase_past_180():
    # three poles at 1 khz: crossover at 4.5 khz, where the phase is -232 deg
    loop = [100.0 / (1 + 1j * frequency / 1e3) ** 3 for frequency in FREQUENCIES]
    figures = measure.loop_figures(FREQUENCIES, loop)
    assert figures["crossover_khz"] == pytest.approx(4.47, rel=0.02)
    assert figures["phase_at_crossover_deg"] == pytest.approx(-232.4, abs=1.0)
    assert figures["phase_margin_deg"] == pytest.approx(-52.4, abs=1.0)


def test_loop_figures_refuse_a_loop_negative_at_dc():
    with pytest.raises(measure.BenchError):
        measure.loop_figures(FREQUENCIES, single_pole(100.0, 1e3, FREQUENCIES, sign=-1))


def test_loop_figures_refuse_a_loop_without_a_crossing():
    with pytest.raises(measure.BenchError):
        measure.loop_figures(FREQUENCIES, single_pole(0.5, 1e3, FREQUENCIES))
    with pytest.raises(measure.BenchError):
        measure.loop_figures(FREQUENCIES[:40], single_pole(100.0, 1e3, FREQUENCIES[:40]))
    with pytest.raises(measure.BenchError):
        measure.loop_figures(FREQUENCIES, single_pole(100.0, 1e3, FREQUENCIES)[:-1])


def test_return_ratio_refuses_a_dead_break():
    with pytest.raises(measure.BenchError):
        measure.return_ratio(1.0, 0.0, 0.5)
    with pytest.raises(measure.BenchError):
        measure.return_ratio(1.0, 0.5, -1.0)


LOOP_HEADER = (" frequency ac1.probe_out ac1.probe_out ac1.probe_in ac1.probe_in"
               " probe_current probe_current\n")


def test_read_loop_known_answer(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(LOOP_HEADER + " 10 1 0.5 -2 0 3 -1\n 20 4 0 5 6 7 8\n")
    table = measure.read_loop(path)
    assert table["frequency"] == [10.0, 20.0]
    assert table["probe_out"] == [1 + 0.5j, 4]
    assert table["probe_in"] == [-2, 5 + 6j]
    assert table["probe_current"] == [3 - 1j, 7 + 8j]


@pytest.mark.parametrize("text", [
    "",
    LOOP_HEADER + " 10 1 0.5 -2 0 3 -1\n",
    LOOP_HEADER.replace("probe_current probe_current", "probe_current") + " 10 1 0.5 -2 0 3\n 20 4 0 5 6 7\n",
    LOOP_HEADER + " 10 1 0.5 -2 0 3 -1\n 20 4 0 5 6 7\n",
    LOOP_HEADER + " 10 1 0.5 -2 0 3 -1\n 20 4 0 5 6 7 nan\n",
    LOOP_HEADER + " 10 1 0.5 -2 0 3 -1\n 20 4 0 5 6 7 x\n",
    LOOP_HEADER + " 20 1 0.5 -2 0 3 -1\n 10 4 0 5 6 7 8\n",
])
def test_read_loop_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(measure.BenchError):
        measure.read_loop(path)


def test_read_loop_needs_the_file(tmp_path):
    with pytest.raises(measure.BenchError):
        measure.read_loop(tmp_path / "loop.txt")


def test_crossings_known_answer_up_and_down():
    temps = [50.0, 51.0, 52.0, 53.0]
    assert measure.crossings(temps, [0.0, 0.2, 1.0, 1.2], 0.6) == [(51.5, True)]
    assert measure.crossings(temps, [1.2, 1.0, 0.2, 0.0], 0.6) == [(51.5, False)]


def test_crossings_sort_a_downward_sweep():
    # a sweep run from hot to cold gives the same crossing as one run upwards
    assert measure.crossings([53.0, 52.0, 51.0, 50.0], [1.2, 1.0, 0.2, 0.0], 0.6) == [(51.5, True)]


def test_rising_trip_known_answer():
    temps = [56.0, 57.0, 58.0, 59.0]
    assert measure.rising_trip(temps, [0.0, 0.1, 1.1, 1.2], 0.6) == pytest.approx(57.5)


@pytest.mark.parametrize("comps", [[0.0, 0.0, 0.0, 0.0], [1.2, 1.1, 0.1, 0.0], [0.0, 1.2, 0.0, 1.2]])
def test_rising_trip_refuses_no_fall_or_several_transitions(comps):
    with pytest.raises(measure.BenchError):
        measure.rising_trip([56.0, 57.0, 58.0, 59.0], comps, 0.6)


def test_crossings_refuse_mismatched_input():
    with pytest.raises(measure.BenchError):
        measure.crossings([1.0, 2.0], [0.0], 0.5)
    with pytest.raises(measure.BenchError):
        measure.crossings([1.0], [0.0], 0.5)


def test_interpolate_known_answer_and_range():
    assert measure.interpolate([30.0, 40.0], [0.46, 0.48], 35.0) == pytest.approx(0.47)
    with pytest.raises(measure.BenchError):
        measure.interpolate([30.0, 40.0], [0.46, 0.48], 41.0)


def test_largest_difference_in_both_orders():
    up = {1.08: 0.4700, 1.09: 0.4702, 1.10: 0.4701}
    down = {1.10: 0.4701, 1.09: 0.4705, 1.08: 0.4699, 1.0: 0.46}
    assert measure.largest_difference_mv(up, down) == pytest.approx(0.3)
    assert measure.largest_difference_mv(down, up) == pytest.approx(0.3)


def test_largest_difference_matches_supplies_written_apart():
    assert measure.largest_difference_mv({1.1: 0.47, 1.2: 0.47}, {1.1000000001: 0.4712, 1.2: 0.47}) == \
        pytest.approx(1.2)


def test_largest_difference_needs_shared_points():
    with pytest.raises(measure.BenchError):
        measure.largest_difference_mv({1.08: 0.47}, {1.2: 0.47})


def test_span_known_answer_and_empty():
    assert measure.span_mv([0.4710, 0.4705, 0.4712]) == pytest.approx(0.7)
    with pytest.raises(measure.BenchError):
        measure.span_mv([])


def test_check_states_names_the_point_and_refuses_a_lost_supply_or_state():
    table = {"sweep": [1.08, 1.2], "v(vref)": [0.47, 0.471], "ptat_ua": [0.33, 0.34], "v(vdd)": [1.08, 1.2]}
    measure.check_states(table, "v(vref)", ptat="ptat_ua", unit="V")
    with pytest.raises(measure.BenchError, match="1.200 V"):
        measure.check_states({**table, "ptat_ua": [0.33, 3.3]}, "v(vref)", ptat="ptat_ua", unit="V")
    with pytest.raises(measure.BenchError, match="vdd reads"):
        measure.check_states(table, "v(vref)", supply=1.2, ptat="ptat_ua")
    with pytest.raises(KeyError):
        measure.check_states(table, "v(vref)", top="v(t0)")
