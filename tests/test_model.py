import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import BenchError  # noqa: E402

TEMPS = numpy.arange(0.0, 111.0, 1.0)
UT = model.thermal_voltage(TEMPS)


def nominal_parameters():
    return {"tnom": 27.0, "leak_doubling": 10.0, "area_error": 1.0, "offset": 0.0, "pair_leak": 0.0,
            "vgap": 1.16, "vbe_nom": 0.63, "xti": 3.0, "r0": 160e3, "tc1": 170e-6, "tc2": 0.4e-6,
            "flat_gain": 1.0, "ref_gain": 1.0, "ref_curve": 0.0, "ladder_gain": 1.0, "ladder_drift": 0.0,
            "ladder_curve": 0.0, "ladder_leak": 0.0,
            **{f"ratio{code}": 283.15 / (283.15 + 6 * code) for code in range(16)}}


def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_leakage_doubles_every_ten_kelvin():
    assert model.leakage([27.0, 37.0, 17.0]) == pytest.approx([1.0, 2.0, 0.5])


def test_pair_fit_gives_area_error_offset_and_leak():
    dvbe = UT * math.log(8 * 1.02) - 0.4e-3 - 1.2e-6 * model.leakage(TEMPS)
    found, worst = model.fit_pair(TEMPS, dvbe)
    assert found["area_error"] == pytest.approx(1.02, rel=1e-6)
    assert found["offset"] == pytest.approx(-0.4e-3, abs=1e-9)
    assert found["pair_leak"] == pytest.approx(-1.2e-6, rel=1e-5)
    assert worst < 1e-9


def test_vbe_fit_gives_its_three_terms():
    ratio = (TEMPS + 273.15) / 300.15
    vbe = 1.16 * (1 - ratio) + 0.63 * ratio - 3.2 * UT * numpy.log(ratio)
    found, _ = model.fit_vbe(TEMPS, vbe)
    assert found["vgap"] == pytest.approx(1.16, rel=1e-6)
    assert found["vbe_nom"] == pytest.approx(0.63, rel=1e-6)
    assert found["xti"] == pytest.approx(3.2, rel=1e-5)


def test_reference_fit_splits_ptat_and_flat_share():
    parameters = nominal_parameters()
    dvbe = model.model_dvbe(parameters, TEMPS)
    vbe = model.model_vbe(parameters, TEMPS)
    ptat = 1.01 * model.R3_UNITS / (2 * model.R0_UNITS)
    vref = ptat * (dvbe + 0.97 * vbe * model.R0_UNITS / model.R1_UNITS) + 5e-8 * (TEMPS - 27) ** 2
    found, worst = model.fit_reference(parameters, TEMPS, vref)
    assert found["ref_gain"] == pytest.approx(1.01, rel=1e-6)
    assert found["flat_gain"] == pytest.approx(0.97, rel=1e-6)
    assert found["ref_curve"] == pytest.approx(5e-8, rel=1e-4)
    assert worst < 1e-9


def test_reference_fit_refuses_a_negative_share():
    parameters = nominal_parameters()
    dvbe = model.model_dvbe(parameters, TEMPS)
    vbe = model.model_vbe(parameters, TEMPS)
    with pytest.raises(BenchError):
        model.fit_reference(parameters, TEMPS, 4 * dvbe - 0.1 * vbe)


def test_ladder_fit_gives_gain_drift_and_leak():
    parameters = nominal_parameters()
    rise = TEMPS - 27
    gain = 0.99 * (1 + 2e-5 * rise + 1e-6 * rise ** 2) + 3e-5 * model.leakage(TEMPS)
    top = gain * model.LADDER_UNITS / model.R0_UNITS * model.model_dvbe(parameters, TEMPS)
    found, worst = model.fit_ladder(parameters, TEMPS, top)
    assert found["ladder_gain"] == pytest.approx(0.99, rel=1e-6)
    assert found["ladder_drift"] == pytest.approx(2e-5, rel=1e-4)
    assert found["ladder_curve"] == pytest.approx(1e-6, rel=1e-4)
    assert found["ladder_leak"] == pytest.approx(3e-5, rel=1e-4)
    assert worst < 1e-9


def test_resistor_fit_gives_value_and_drift():
    rise = TEMPS - 27
    resistance = 160e3 * (1 + 170e-6 * rise + 0.4e-6 * rise ** 2)
    dvbe = UT * math.log(8)
    found, _ = model.fit_resistor(TEMPS, dvbe, dvbe / resistance)
    assert found["r0"] == pytest.approx(160e3, rel=1e-6)
    assert found["tc1"] == pytest.approx(170e-6, rel=1e-4)
    assert found["tc2"] == pytest.approx(0.4e-6, rel=1e-3)


def test_supply_fit_counts_branch_currents():
    parameters = nominal_parameters()
    iptat, iflat = model.branch_currents(parameters, TEMPS)
    found, worst = model.fit_supply(parameters, TEMPS, 6 * iptat + 3.5 * iflat)
    assert found["supply_ptat"] == pytest.approx(6, rel=1e-6)
    assert found["supply_flat"] == pytest.approx(3.5, rel=1e-6)


def test_branch_currents_at_27_c():
    iptat, iflat = model.branch_currents(nominal_parameters(), [27.0])
    assert iptat[0] == pytest.approx(25.865e-3 * math.log(8) / 160e3, rel=1e-4)
    assert iflat[0] == pytest.approx(iptat[0] + 0.63 / (9 * 160e3), rel=1e-4)


def test_fits_refuse_too_few_or_garbled_points():
    with pytest.raises(BenchError):
        model.fit_pair(TEMPS[:3], UT[:3])
    garbled = UT * math.log(8)
    garbled[5] = float("nan")
    with pytest.raises(BenchError):
        model.fit_pair(TEMPS, garbled)


def sweep_table():
    """A code-8 sweep of the matched design, as the transistor bench reads it."""
    dvbe = UT * math.log(8)
    ratio = (TEMPS + 273.15) / 300.15
    vbe = 1.16 * (1 - ratio) + 0.63 * ratio - 3.0 * UT * numpy.log(ratio)
    vref = model.R3_UNITS / (2 * model.R0_UNITS) * (dvbe + vbe * model.R0_UNITS / model.R1_UNITS)
    top = model.LADDER_UNITS / model.R0_UNITS * dvbe
    iptat = dvbe / 160e3
    return {"sweep": list(TEMPS), "dvbe_mv": list(dvbe * 1e3), "vbe_mv": list(vbe * 1e3),
            "v(vref)": list(vref),
            "top_mv": list(top * 1e3), "ptat_ua": list(iptat * 1e6), "supply_ua": list(12 * iptat * 1e6),
            "above_mv": list((top * 283.15 / 331.15 - vref) * 1e3)}


def test_fit_of_a_matched_sweep():
    ratios = [283.15 / (283.15 + 6 * code) for code in range(16)]
    parameters, misfit = model.fit(sweep_table(), ratios)
    assert parameters["area_error"] == pytest.approx(1.0, rel=1e-6)
    assert parameters["ladder_gain"] == pytest.approx(1.0, rel=1e-6)
    assert parameters["ref_gain"] == pytest.approx(1.0, rel=1e-6)
    assert parameters["ratio8"] == ratios[8]
    assert max(misfit.values()) < 1e-3


def test_fit_needs_every_tap_ratio():
    with pytest.raises(BenchError):
        model.fit(sweep_table(), [1.0] * 15)
    with pytest.raises(BenchError):
        model.fit(sweep_table(), [1.0] * 15 + [0.2])


def test_rising_zero_interpolates():
    assert model.rising_zero([10, 20, 30], [-2, -1, 1], "x") == pytest.approx(25)


@pytest.mark.parametrize("values", [[1, 0.5, -1], [-1, 1, -1], [-1, -0.5, -0.1], []])
def test_rising_zero_refuses_a_fall_two_crossings_or_none(values):
    with pytest.raises(BenchError):
        model.rising_zero([10, 20, 30][:len(values)] if values else [], values, "x")


def test_steps_between_codes():
    trips = [10 + 6 * code for code in range(16)]
    trips[8] += 1.0
    found = model.steps(trips)
    assert found[7] == pytest.approx(7.0)
    assert found[8] == pytest.approx(5.0)
    assert min(found) == pytest.approx(5.0) and max(found) == pytest.approx(7.0)
    with pytest.raises(BenchError):
        model.steps(trips[:15])


def test_steps_see_the_worst_at_either_end():
    first = [10, 14.5] + [14.5 + 6 * code for code in range(1, 15)]
    last = [10 + 6 * code for code in range(15)] + [10 + 6 * 14 + 7.5]
    assert min(model.steps(first)) == pytest.approx(4.5)
    assert max(model.steps(last)) == pytest.approx(7.5)


def test_swapped_taps_give_a_negative_step():
    trips = [10 + 6 * code for code in range(16)]
    trips[7], trips[8] = trips[8], trips[7]
    assert min(model.steps(trips)) == pytest.approx(-6.0)


def test_three_sigma_of_a_known_set():
    assert model.three_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(3 * numpy.std([1, 2, 3, 4], ddof=1))
    with pytest.raises(BenchError):
        model.three_sigma([1.0])


def test_equation_trip_solves_the_ladder_ratio_equation():
    tops = [0.5 + 1.7e-3 * (temp - 27) for temp in TEMPS]
    vrefs = [0.474] * len(TEMPS)
    trip = model.equation_trip(0.855, TEMPS, tops, vrefs)
    assert trip == pytest.approx(27 + (0.474 / 0.855 - 0.5) / 1.7e-3, abs=1e-6)
    warmer = model.equation_trip(0.855, TEMPS, tops, vrefs, residual=0.2e-3)
    assert warmer == pytest.approx(trip + 0.2e-3 / (0.855 * 1.7e-3), abs=1e-6)


def test_sweeps_cover_the_range_from_any_corner():
    assert model.sweeps(27) == [("sweep_up", 110, 1.0), ("sweep_down", 0, -1.0)]
    assert model.sweeps(0) == [("sweep_up", 110, 1.0)]
    assert model.sweeps(110) == [("sweep_down", 0, -1.0)]


def test_merged_sweeps_rise_and_hold_each_point_once():
    up = {"sweep": [27, 28, 29], "x": [1, 2, 3]}
    down = {"sweep": [27, 26, 25], "x": [1, 0, -1]}
    assert model.merged([up, down]) == {"sweep": [25, 26, 27, 28, 29], "x": [-1, 0, 1, 2, 3]}


def test_drawn_ratios_keep_the_top_and_order():
    rng = numpy.random.default_rng(3)
    ratios = [283.15 / (283.15 + 6 * code) for code in range(16)]
    drawn = model.drawn_ratios(rng, ratios)
    assert drawn[0] == pytest.approx(1.0)
    assert all(a > b for a, b in zip(drawn, drawn[1:]))
    assert max(abs(a / b - 1) for a, b in zip(drawn, ratios)) < 0.01


def test_draws_spread_as_the_kit_says():
    rng = numpy.random.default_rng(5)
    parameters = nominal_parameters()
    dies = [model.draw(rng, parameters) for _ in range(4000)]
    area = numpy.array([die["area_error"] for die in dies])
    # q2 over q1, 64 and 8 units of 10% each
    assert numpy.std(area) == pytest.approx(0.1 * math.sqrt(1 / 8 + 1 / 64), rel=0.06)
    offsets = numpy.array([die["offset"] for die in dies])
    assert numpy.std(offsets) == pytest.approx(model.OTA_OFFSET_SIGMA_V, rel=0.06)
    residuals = [die["residual"] for die in dies]
    assert 0 <= min(residuals) and max(residuals) <= model.TRIM_STEP_V


def test_model_deck_wires_every_code():
    rng = numpy.random.default_rng(1)
    parameters = nominal_parameters()
    text, names = model.model_deck("scitrip.osdi", parameters, [model.draw(rng, parameters) for _ in range(3)])
    assert len(names) == 19
    assert "ncode8 supply8 0 0 0 0 vdd tap_c8" in text
    assert "ncode5 vdd 0 vdd 0 vdd 0 tap_c5" in text
    assert "ndie2 vdd 0 0 0 0 vdd tap_d2" in text
    assert text.count(".model ") == 4


def test_model_runs_need_the_compiled_model(tmp_path):
    env = type("env", (), {"root": tmp_path, "folder": tmp_path, "vdd": 1.2})
    with pytest.raises(BenchError):
        model.model_runs(env, nominal_parameters(), samples=2)


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"), reason="needs openvaf and ngspice")
def test_compiled_model_trips_where_its_equation_says(tmp_path):
    osdi = tmp_path / "scitrip.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/scitrip.va"), "-o", str(osdi)], check=True, capture_output=True)
    parameters = nominal_parameters()
    text, names = model.model_deck(osdi, parameters, [], low_c=-20, high_c=130, step_c=0.25)
    (tmp_path / "model.sp").write_text(text.replace("{supply}", "1.2"))
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = model.read_table(tmp_path / "model.txt", [f"v({name})" for name in names], 601)
    trips = [model.rising_zero(table["sweep"], table[f"v({name})"], name) for name in names]

    # vref and the ladder from the same delta-vbe: ratio x R_L/R0 x dvbe = R3/(2 R0) (dvbe + vbe R0/R1)
    temps = numpy.arange(-20.0, 130.5, 0.5)
    dvbe = model.model_dvbe(parameters, temps)
    vrefs = model.R3_UNITS / (2 * model.R0_UNITS) * (dvbe + model.model_vbe(parameters, temps) * model.R0_UNITS / model.R1_UNITS)
    tops = model.LADDER_UNITS / model.R0_UNITS * dvbe
    for code, trip in enumerate(trips):
        assert trip == pytest.approx(model.equation_trip(parameters[f"ratio{code}"], temps, tops, vrefs), abs=0.02)


def test_tap_tree_fault_is_marked_and_applies():
    patch = ROOT / "tests" / "faults" / "tap_tree_swapped.patch"
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def code_steps(codes=model.GRAY_PATH):
    """A linearized code-step transient as benches/model/codes.inc writes it, each code's ratio ideal."""
    times, words, read, ratios = [], [], [], []
    for row in range(396):
        time_us = row * 0.1
        index = min(int(time_us // model.CODE_PERIOD_US), 15)
        times.append(time_us * 1e-6)
        words.append(float(index))
        read.append(float(codes[index]))
        ratios.append(283.15 / (283.15 + 6 * codes[index]))
    return {"sweep": times, "v(word)": words, "code": read, "ratio": ratios}


def test_tap_ratios_read_every_code_at_the_end_of_its_hold():
    ratios = model.tap_ratios(code_steps())
    assert ratios == pytest.approx([283.15 / (283.15 + 6 * code) for code in range(16)])


def test_tap_ratios_refuse_a_wrong_code_or_a_missing_point():
    wrong = list(model.GRAY_PATH)
    wrong[3], wrong[4] = wrong[4], wrong[3]
    with pytest.raises(BenchError):
        model.tap_ratios(code_steps(wrong))
    short = {name: values[:300] for name, values in code_steps().items()}
    with pytest.raises(BenchError):
        model.tap_ratios(short)


def test_code_drivers_follow_the_gray_path():
    bits = {}
    for line in (ROOT / "benches" / "model" / "circuit.inc").read_text().splitlines():
        if line.startswith("bcode"):
            numbers = line.split("pwl(v(word),")[1].rstrip(")").replace(",", " ").split()
            pairs = list(zip(numbers[::2], numbers[1::2]))
            bits[int(line[5])] = {int(word): int(level) for word, level in pairs}
    assert sorted(bits) == [0, 1, 2, 3]
    for index, code in enumerate(model.GRAY_PATH):
        assert sum(bits[bit][index] << bit for bit in range(4)) == code
    for first, second in zip(model.GRAY_PATH, model.GRAY_PATH[1:]):
        assert bin(first ^ second).count("1") == 1
