import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from measure import BenchError  # noqa: E402

CONTRIBUTIONS = """onoise_total = 5.0000000000e-03
onoise_total_n.xcore.xref.xma1.nsg13_lv_pmos = 3.0000000000e-03
onoise_total_n.xcore.xref.xma1.nsg13_lv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xcore.xref.xma1.nsg13_lv_pmos_flicker = 1.0000000000e-03
onoise_total_n.xcore.xref.xma1.nsg13_lv_pmos_idid = 2.8000000000e-03
onoise_total_n.xcore.xres.xr1.nr1 = 2.4000000000e-03
onoise_total_n.xcore.xres.xr1.nr1_body thermal noise = 2.4000000000e-03
onoise_total_n.xcmp.xinp.nsg13_lv_pmos = 3.2000000000e-03
onoise_total_rc0 = 0.0000000000e+00
onoise_total_rc0_thermal = 0.0000000000e+00
inoise_total_n.xcmp.xinp.nsg13_lv_pmos = 2.0000000000e-05
"""


def test_on_grid_either_way():
    assert noise.on_grid(27.0, 0.25, 57.1) == pytest.approx(57.0)
    assert noise.on_grid(110.0, -0.25, 57.1) == pytest.approx(57.25)
    assert noise.on_grid(27.0, 0.25, 57.0) == pytest.approx(57.0)


def test_on_grid_refuses_a_target_behind_the_start():
    with pytest.raises(BenchError):
        noise.on_grid(60.0, 0.25, 57.0)


def test_nearest_to_a_level():
    table = {"v(comp)": [0.01, 0.4, 0.7, 1.1]}
    assert noise.nearest_to(table, "v(comp)", 0.6) == 2
    assert noise.nearest_to({"v(comp)": [1.1, 0.7, 0.4, 0.01]}, "v(comp)", 0.6) == 1
    with pytest.raises(BenchError):
        noise.nearest_to({"v(comp)": []}, "v(comp)", 0.6)


def test_slope_known_answer():
    temps = [57.0, 57.5, 58.0, 58.5]
    assert noise.slope(temps, [1.5 * (temp - 58.0) for temp in temps]) == pytest.approx(1.5)
    assert noise.slope(temps, [-0.7 * temp for temp in temps]) == pytest.approx(-0.7)


@pytest.mark.parametrize("xs, ys", [([1.0], [1.0]), ([1.0, 1.0], [1.0, 2.0]), ([1.0, 2.0], [1.0])])
def test_slope_refuses_too_few_or_equal_points(xs, ys):
    with pytest.raises(BenchError):
        noise.slope(xs, ys)


def test_referred_known_answer():
    found = noise.referred(30000.0, 150.0, 1.5)
    assert found["input_noise_uv_rms"] == pytest.approx(200.0)
    assert found["input_noise_mc_rms"] == pytest.approx(133.33, abs=0.01)


@pytest.mark.parametrize("output, gain, slope", [(0.0, 150.0, 1.5), (30000.0, 0.5, 1.5), (30000.0, 150.0, -1.5),
                                                 (float("nan"), 150.0, 1.5)])
def test_referred_refuses_no_noise_no_gain_or_a_falling_tap(output, gain, slope):
    with pytest.raises(BenchError):
        noise.referred(output, gain, slope)


def test_contributions_keep_devices_and_drop_their_parts():
    total, devices = noise.contributions(CONTRIBUTIONS)
    assert total == pytest.approx(5e-3)
    assert devices == {
        "n.xcore.xref.xma1.nsg13_lv_pmos": 3e-3,
        "n.xcore.xres.xr1.nr1": 2.4e-3,
        "n.xcmp.xinp.nsg13_lv_pmos": 3.2e-3,
        "rc0": 0.0,
    }


@pytest.mark.parametrize("text", [
    "",
    "onoise_total_n.xcore.xres.xr1.nr1 = 1e-3\n",
    "onoise_total = 1e-3\n",
    "onoise_total = 1e-3\nonoise_total_rc0 = x\n",
    "onoise_total = 1e-3\nonoise_total_rc0 = -1e-3\n",
    "onoise_total = 1e-3\nonoise_total_rc0 1e-3\n",
])
def test_contributions_refuse_a_missing_or_garbled_print(text):
    with pytest.raises(BenchError):
        noise.contributions(text)


def test_shares_by_block_known_answer():
    total, devices = noise.contributions(CONTRIBUTIONS)
    found = noise.shares(total, devices, 10.0)
    # 3 and 2.4 mV at o1p in the core, 3.2 mV in the comparator, referred by a gain of 10
    assert found["core_noise_uv_rms"] == pytest.approx(math.hypot(3e-3, 2.4e-3) / 10 * 1e6)
    assert found["comparator_noise_uv_rms"] == pytest.approx(320.0)
    assert found["rppd_noise_uv_rms"] == pytest.approx(240.0)
    assert found["largest_device"] == "n.xcmp.xinp.nsg13_lv_pmos"


def test_shares_refuse_devices_that_do_not_add_up():
    total, devices = noise.contributions(CONTRIBUTIONS)
    del devices["n.xcmp.xinp.nsg13_lv_pmos"]
    with pytest.raises(BenchError, match="adds to"):
        noise.shares(total, devices, 10.0)


def test_shares_refuse_silent_poly_resistors():
    devices = {"n.xcore.xref.xma1.nsg13_lv_pmos": 3e-3, "n.xcore.xres.xr1.nr1": 0.0}
    with pytest.raises(BenchError, match="rppd"):
        noise.shares(3e-3, devices, 10.0)


def test_bias_point_lies_50_uv_under_the_trip_either_way():
    temps = [57.0 + 0.002 * index for index in range(101)]
    rising = {"sweep": temps, "above_mv": [1.5 * (temp - 57.1) for temp in temps]}
    # the trip at 57.1 C reads 0 mV, so the bias is -0.05 mV, 0.0333 C below it
    assert rising["sweep"][noise.bias_point(rising, 57.1)] == pytest.approx(57.066)
    falling = {"sweep": temps[::-1], "above_mv": rising["above_mv"][::-1]}
    assert falling["sweep"][noise.bias_point(falling, 57.1)] == pytest.approx(57.066)


def test_bias_point_refuses_the_first_point_or_a_coarse_grid():
    temps = [57.0 + 0.002 * index for index in range(101)]
    table = {"sweep": temps, "above_mv": [1.5 * (temp - 57.01) for temp in temps]}
    with pytest.raises(BenchError):
        noise.bias_point(table, 57.01)
    coarse = {"sweep": [56.0, 57.0, 58.0], "above_mv": [-1.5, 0.0, 1.5]}
    with pytest.raises(BenchError):
        noise.bias_point(coarse, 57.5)


def test_check_bias_needs_comp_low_and_the_same_state():
    noise.check_bias({"comp_v": 0.02, "vref_v": 0.4755, "above_mv": -0.0105}, 1.2, -0.0100, 0.4752)
    for found in ({"comp_v": 0.7, "vref_v": 0.4755, "above_mv": -0.0100},
                  {"comp_v": 0.02, "vref_v": 0.4775, "above_mv": -0.0100},
                  {"comp_v": 0.02, "vref_v": 0.4755, "above_mv": -0.0130},
                  {"vref_v": 0.4755, "above_mv": -0.0100}):
        with pytest.raises(BenchError):
            noise.check_bias(found, 1.2, -0.0100, 0.4752)
