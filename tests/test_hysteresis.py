import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import hysteresis  # noqa: E402


def clean_fall():
    # code 1 to 4 at 27 c: tap from 15 mV above vref to 10 mV below, flag and hold fall together
    return {
        "die_c": 27.0,
        "step_applies": 1.0,
        "step_flag_before": 1.0,
        "step_flag_after": 0.0,
        "step_hold_before": 1.0,
        "step_hold_after": 0.0,
        "step_margin_before_mv": 15.2,
        "step_margin_after_mv": -10.1,
        "step_decision_us": 1.8,
        "step_edge_ns": 40.0,
    }


def held_high():
    found = clean_fall()
    found.update(step_flag_after=1.0, step_hold_after=1.0, step_decision_us=-1.0, step_edge_ns=-1.0)
    return found


@pytest.mark.parametrize("die", [0.0, 110.0, 21.0, 29.0, 58.0])
def test_step_outside_the_guarded_window_adds_nothing(die):
    assert hysteresis.falling_step({"die_c": die, "step_applies": 0.0}) == {}


@pytest.mark.parametrize("die, applies", [(27.0, 0.0), (21.5, 0.0), (0.0, 1.0), (29.0, 1.0), (110.0, 1.0)])
def test_step_applies_against_the_die_fails(die, applies):
    with pytest.raises(hysteresis.StepError):
        hysteresis.falling_step({"die_c": die, "step_applies": applies})


def test_window_is_five_degrees_inside_codes_1_and_4():
    assert hysteresis.step_applies(21.5) and hysteresis.step_applies(28.5)
    assert not hysteresis.step_applies(20.9) and not hysteresis.step_applies(29.1)


def test_clean_fall_is_engaged():
    assert hysteresis.falling_step(clean_fall()) == {"hysteresis_engaged": 1}


def test_flag_that_stays_high_is_not_engaged():
    assert hysteresis.falling_step(held_high()) == {"hysteresis_engaged": 0}


def test_hold_that_never_switched_is_not_engaged():
    found = clean_fall()
    found["step_hold_before"] = 0.0
    assert hysteresis.falling_step(found) == {"hysteresis_engaged": 0}


def test_hold_left_on_after_the_fall_is_not_engaged():
    found = clean_fall()
    found["step_hold_after"] = 1.0
    assert hysteresis.falling_step(found) == {"hysteresis_engaged": 0}


@pytest.mark.parametrize("before, after", [(-10.1, 15.2), (15.2, 0.5), (-0.2, -10.1), (0.0, -10.1), (15.2, 0.0)])
def test_step_that_does_not_cross_vref_fails(before, after):
    found = clean_fall()
    found.update(step_margin_before_mv=before, step_margin_after_mv=after)
    with pytest.raises(hysteresis.StepError):
        hysteresis.falling_step(found)


def test_flag_low_before_the_step_fails():
    found = clean_fall()
    found["step_flag_before"] = 0.0
    with pytest.raises(hysteresis.StepError):
        hysteresis.falling_step(found)


@pytest.mark.parametrize("name", sorted(clean_fall()))
def test_missing_figure_fails(name):
    found = clean_fall()
    del found[name]
    with pytest.raises(hysteresis.StepError):
        hysteresis.falling_step(found)


@pytest.mark.parametrize("name", hysteresis.LEVELS + ("step_applies",))
def test_garbled_level_fails(name):
    found = clean_fall()
    found[name] = 0.5
    with pytest.raises(hysteresis.StepError):
        hysteresis.falling_step(found)


@pytest.mark.parametrize("name", ["step_decision_us", "step_edge_ns"])
def test_fall_without_a_timed_edge_fails(name):
    found = clean_fall()
    found[name] = -1.0
    with pytest.raises(hysteresis.StepError):
        hysteresis.falling_step(found)

