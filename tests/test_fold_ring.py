import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fold_ring  # noqa: E402
from measure import BenchError  # noqa: E402

SCHEMATIC = """.subckt core en na vdd vss
xref en na nb nbq vref t0 vgo pbf pbp vdd vss reference
.ends
.subckt reference en na nb nbq vref ltop vgo pbf pbp vdd vss
xma1 na pbf vdd vdd sg13_lv_pmos w=4u l=16u
.ends
"""
FLAT = """.subckt core en vref pbp vdd vss
X1 xref_na xref_n1c xref_m1 vss sg13_lv_nmos w=1u l=16u
X2 xref_na net_1 vss rppd l=40u w=0.5u b=0
.ends
"""
PULSE = ((1e-6, 1e-9),)


def damped(sigma, omega, start=25e-6, stop=75e-6, step=5e-9, level=0.5, size=1e-3):
    """A level with e^-sigma t sin(omega t) from start, scaled to about size."""
    times = [index * step for index in range(round(stop / step) + 1)]
    values = [level + (size * math.exp(-sigma * (time - start)) * math.sin(omega * (time - start))
                       if time > start else 0.0) for time in times]
    return times, values


def test_inject_puts_the_source_in_the_schematic_core():
    text, node = fold_ring.inject(SCHEMATIC, PULSE)
    lines = text.splitlines()
    assert node == "na"
    assert lines[2] == "iring 0 na pwl(0 0 1e-06 0 1.01e-06 1e-09 1.21e-06 1e-09 1.22e-06 0)"
    assert lines[3] == ".ends"
    assert lines[:2] + lines[3:] == SCHEMATIC.splitlines()


def test_inject_finds_node_a_in_a_flat_core():
    text, node = fold_ring.inject(FLAT, PULSE)
    assert node == "xref_na"
    assert text.splitlines()[3].startswith("iring 0 xref_na pwl(")


@pytest.mark.parametrize("text", [
    ".subckt core en vdd vss\nX1 a b vss rppd l=40u\n.ends\n",
    ".subckt core en na vdd vss\nX1 na xref_na vss rppd l=40u\n.ends\n",
    ".subckt core en na vdd vss\nX1 na b vss rppd l=40u\niring 0 na 0\n.ends\n",
    ".subckt ladder na\nX1 na b vss rppd l=40u\n.ends\n",
    ".subckt core en na\nX1 na b vss rppd l=40u\n",
])
def test_inject_refuses_a_core_without_exactly_one_node_a(text):
    with pytest.raises(BenchError):
        fold_ring.inject(text, PULSE)


def test_pulse_points_give_two_pulses_of_either_sign():
    assert fold_ring.pulse_points(((1e-6, 2e-9), (3e-6, -2e-9))) == (
        "0 0 1e-06 0 1.01e-06 2e-09 1.21e-06 2e-09 1.22e-06 0 "
        "3e-06 0 3.01e-06 -2e-09 3.21e-06 -2e-09 3.22e-06 0")


def test_ring_of_a_two_pole_response_with_45_degrees_of_margin():
    # zeta 0.42 overshoots by 23.3%, and its extremes fall by that share every half period
    zeta = 0.4204
    omega = 2 * math.pi * 200e3
    sigma = zeta * omega / math.sqrt(1 - zeta ** 2)
    times, values = damped(sigma, omega)
    found = fold_ring.ring(times, values, 25e-6, 75e-6)
    assert found["overshoot_pct"] == pytest.approx(23.3, abs=0.2)
    assert found["swings"] == 2
    assert found["peak_mv"] > 0
    # the second extreme, 3.4 us after the start, falls back inside the band about 1 us later
    assert 4.0 < found["settle_us"] < 4.8
    assert found["drift_uv"] == 0


def test_ring_of_a_falling_response_reads_a_positive_overshoot():
    omega = 2 * math.pi * 200e3
    times, values = damped(omega, omega, size=-2e-3)
    found = fold_ring.ring(times, values, 25e-6, 75e-6)
    assert found["peak_mv"] < -0.5
    assert found["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi), abs=0.2)
    assert found["swings"] == 1


def test_ring_counts_the_swings_of_a_loop_that_rings_badly():
    omega = 2 * math.pi * 200e3
    times, values = damped(0.1 * omega, omega, stop=115e-6)
    found = fold_ring.ring(times, values, 25e-6, 115e-6)
    # extremes fall by e^-0.1 pi, 73% a half period, so eight of them stand above 10%
    assert found["swings"] == 8
    assert found["overshoot_pct"] == pytest.approx(73.0, abs=0.5)


def test_ring_refuses_a_node_that_still_moves_before_the_pulse():
    omega = 2 * math.pi * 200e3
    times, values = damped(0.6 * omega, omega)
    values = [value + 1e-6 * time / 1e-6 for time, value in zip(times, values)]
    with pytest.raises(BenchError, match="not settled"):
        fold_ring.ring(times, values, 25e-6, 75e-6)


def test_ring_refuses_a_response_that_outlasts_the_run():
    omega = 2 * math.pi * 200e3
    times, values = damped(0.01 * omega, omega)
    with pytest.raises(BenchError, match="still outside"):
        fold_ring.ring(times, values, 25e-6, 75e-6)


@pytest.mark.parametrize("start, stop", [(15e-6, 75e-6), (25e-6, 85e-6)])
def test_ring_refuses_a_window_that_the_run_does_not_cover(start, stop):
    omega = 2 * math.pi * 200e3
    times, values = damped(0.6 * omega, omega)
    with pytest.raises(BenchError):
        fold_ring.ring(times, values, start, stop)


def test_ring_refuses_no_response():
    times = [index * 1e-6 for index in range(76)]
    with pytest.raises(BenchError, match="no response"):
        fold_ring.ring(times, [0.5] * len(times), 25e-6, 75e-6)


def write(path, text):
    path.write_text(text)
    return path


def test_read_trace_known_answer(tmp_path):
    path = write(tmp_path / "ring.txt", "time v(vref) ptat_ua\n0 0 0\n1e-6 0.47 0.33\n2e-6 0.48 0.34\n")
    assert fold_ring.read_trace(path, ["v(vref)", "ptat_ua"]) == {
        "time": [0, 1e-6, 2e-6], "v(vref)": [0, 0.47, 0.48], "ptat_ua": [0, 0.33, 0.34]}


@pytest.mark.parametrize("text", [
    "",
    "time v(vref)\n0 0\n",
    "time v(pbp)\n0 0\n1e-6 0.4\n",
    "v(vref) time\n0 0\n1 1e-6\n",
    "time v(vref)\n0 0\n1e-6\n",
    "time v(vref)\n0 0\n1e-6 x\n",
    "time v(vref)\n0 0\n1e-6 nan\n",
    "time v(vref)\n1e-6 0\n0 0.4\n",
])
def test_read_trace_refuses_a_short_or_garbled_file(tmp_path, text):
    with pytest.raises(BenchError):
        fold_ring.read_trace(write(tmp_path / "ring.txt", text), ["v(vref)"])


def test_read_trace_needs_the_file(tmp_path):
    with pytest.raises(BenchError):
        fold_ring.read_trace(tmp_path / "ring.txt", ["v(vref)"])


def figures(first, second, node="na"):
    return {f"{node}_pulse{number}_{name}": value
            for number, values in ((1, first), (2, second))
            for name, value in zip(("overshoot_pct", "swings", "settle_us"), values)}


def test_worst_takes_the_largest_of_both_pulses_in_either_order():
    low, high = (9.0, 1.0, 0.7), (20.0, 3.0, 0.5)
    expected = {"na_overshoot_pct_max": 20.0, "na_swings_max": 3.0, "na_settle_us_max": 0.7}
    assert fold_ring.worst(figures(low, high), "na") == expected
    assert fold_ring.worst(figures(high, low), "na") == expected


def test_worst_reads_the_named_node_only():
    found = {**figures((9.0, 1.0, 0.7), (8.0, 1.0, 0.6)), **figures((1.0, 3.0, 15.0), (2.0, 1.0, 14.0), "vref")}
    assert fold_ring.worst(found, "vref") == {"vref_overshoot_pct_max": 2.0, "vref_swings_max": 3.0,
                                              "vref_settle_us_max": 15.0}


def test_worst_needs_every_figure():
    found = figures((9.0, 1.0, 0.5), (9.0, 1.0, 0.5))
    del found["na_pulse2_settle_us"]
    with pytest.raises(BenchError):
        fold_ring.worst(found, "na")


def test_symmetry_of_opposite_pulses():
    assert fold_ring.symmetry({"na_pulse1_peak_mv": 2.0, "na_pulse2_peak_mv": -1.8}) == pytest.approx(0.1)
    assert fold_ring.symmetry({"na_pulse1_peak_mv": -1.8, "na_pulse2_peak_mv": 2.0}) == pytest.approx(1 / 9)


@pytest.mark.parametrize("found", [
    {"na_pulse1_peak_mv": 2.0, "na_pulse2_peak_mv": 1.9},
    {"na_pulse1_peak_mv": 2.0, "na_pulse2_peak_mv": -1.0},
    {"na_pulse1_peak_mv": 0.0, "na_pulse2_peak_mv": -1.0},
    {"na_pulse1_peak_mv": 2.0},
])
def test_symmetry_refuses_pulses_that_are_not_small_and_opposite(found):
    with pytest.raises(BenchError):
        fold_ring.symmetry(found)
