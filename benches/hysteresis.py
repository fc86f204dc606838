"""Figures of the function bench's falling code step.

The code steps from 1 to 4, whose thresholds lie 18 C apart. With the die more than 5 C from both,
the tap moves from well above vref to well below it and the flag must fall. While the flag is high
the comparator's hold node steers the hysteresis current to o1p, and it must be released once the
flag has fallen. At other die temperatures the step is not read, and the bench says so.
"""

FIRST_CODE = 1
LAST_CODE = 4
GUARD_C = 5.0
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


def step_applies(die_c):
    return threshold_c(FIRST_CODE) + GUARD_C < die_c < threshold_c(LAST_CODE) - GUARD_C


def falling_step(found):
    """1 when the hold was on with the flag high and both fell with the step, else 0."""
    die = number(found, "die_c")
    applies = level(found, "step_applies")
    if applies != step_applies(die):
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
    if flag_after == 0 and (decision_us <= 0 or edge_ns <= 0):
        raise StepError(f"the flag fell, but comp fell {decision_us} us after the step in {edge_ns} ns")
    engaged = hold_before == 1 and flag_after == 0 and hold_after == 0
    return {"hysteresis_engaged": int(engaged)}
