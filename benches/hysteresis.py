"""Figures of the function bench's falling code step.

The code steps from 2 to 3, whose thresholds lie 6 C apart. With the die between them the tap
moves from above vref to below it, so the flag falls unless the tap stays within the hysteresis.
The comparator's hold node shows the hysteresis current steered to o1p while the flag is high,
and back to o1m once it has fallen. At other die temperatures the step crosses nothing, and the
bench says so.
"""

FIRST_CODE = 2
LEVELS = ("step_flag_before", "step_flag_after", "step_hold_before", "step_hold_after")


class StepError(ValueError):
    pass


def threshold_c(code):
    return 10.0 + 6.0 * code


def number(found, name):
    if name not in found:
        raise StepError(f"the run printed no {name}")
    return found[name]


def level(found, name):
    value = number(found, name)
    if value not in (0, 1):
        raise StepError(f"{name} is {value}, not 0 or 1")
    return int(value)


def falling_step(found):
    """1 when the hysteresis is on while the flag is high and follows the flag after the step."""
    die = number(found, "die_c")
    applies = level(found, "step_applies")
    if applies != (threshold_c(FIRST_CODE) < die < threshold_c(FIRST_CODE + 1)):
        raise StepError(f"step_applies is {applies} with the die at {die} C")
    if not applies:
        return {}
    before = number(found, "step_margin_before_mv")
    after = number(found, "step_margin_after_mv")
    if not before > 0 > after:
        raise StepError(f"the step moves the tap from {before} mV to {after} mV about vref, not through it")
    flag_before, flag_after, hold_before, hold_after = (level(found, name) for name in LEVELS)
    if flag_before != 1:
        raise StepError("the flag was low before the step, so nothing falls")
    decision_us = number(found, "step_decision_us")
    edge_ns = number(found, "step_edge_ns")
    if decision_us <= 0 or edge_ns <= 0:
        raise StepError(f"comp edge at {decision_us} us after the step, {edge_ns} ns long")
    return {"hysteresis_engaged": int(hold_before == 1 and hold_after == flag_after)}
