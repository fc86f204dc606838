#!/usr/bin/env python3
"""Figures that the benches derive from what ngspice printed.

Each bench's post step runs one command of this file on $SIGNOFF_DIR/run.log
and prints further "name = number" lines.
"""
import math
import os
import pathlib
import re
import sys

import hysteresis

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)\s*$", re.MULTILINE)
CODES = 16


class BenchError(RuntimeError):
    pass


def figures(text):
    """The "name = number" lines of an ngspice log, as floats."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
        if math.isnan(number):
            raise BenchError(f"{name} is not a number: {value!r}")
        found[name] = number
    return found


def required(found, name):
    if name not in found:
        raise BenchError(f"the run printed no {name}")
    return found[name]


def slower(first, second):
    return max(first, second)


def phase_margin(phase_deg):
    """Margin of a loop phase, continuous from 0 at dc, at crossover: its distance from +/-180 degrees."""
    return 180.0 - abs(phase_deg)


def threshold_c(code):
    return 10.0 + 6.0 * code


def flag_errors(die_c, flags, guard_c=5.0):
    """Wrong flags over the codes, counting only thresholds more than guard_c from the die."""
    if len(flags) != CODES:
        raise BenchError(f"{len(flags)} flags read, {CODES} expected")
    errors = counted = 0
    for code, flag in enumerate(flags):
        if flag not in (0, 1):
            raise BenchError(f"flag of code {code} is {flag}, not 0 or 1")
        threshold = threshold_c(code)
        if die_c > threshold + guard_c:
            expected = 1
        elif die_c < threshold - guard_c:
            expected = 0
        else:
            continue
        counted += 1
        errors += flag != expected
    return errors, counted


# the intended operating point of the core: the legitimate ptat current runs from about 0.24 ua
# to 0.52 ua over corners, temperature and mismatch; the saturated state carries microamps and
# puts vref near vdd, the dead state carries nothing
# and so does the ladder top, which reaches vdd; 0.3 V to 0.85 V spans 0 C to 110 C at every corner
VREF_RANGE_V = (0.43, 0.53)
PTAT_RANGE_UA = (0.2, 0.6)
LADDER_TOP_RANGE_V = (0.3, 0.85)


def inside(name, value, bounds, unit):
    low, high = bounds
    if not low <= value <= high:
        raise BenchError(f"{name} {value:.4f} {unit} is outside {low} to {high} {unit}: not the intended state")


def intended_state(vref_v, ptat_ua=None, ladder_top_v=None):
    """Refuse an operating point outside the reference's intended state."""
    if (ptat_ua is None) == (ladder_top_v is None):
        raise BenchError("the state check needs the ptat copy or the ladder top, one of them")
    inside("vref", vref_v, VREF_RANGE_V, "V")
    if ptat_ua is not None:
        inside("ptat copy", ptat_ua, PTAT_RANGE_UA, "uA")
    else:
        inside("ladder top", ladder_top_v, LADDER_TOP_RANGE_V, "V")


def crossings(xs, ys, level):
    """Where ys crosses level, in the order of xs: (x, True for upward) for each crossing."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError(f"{len(xs)} sweep values against {len(ys)} readings")
    pairs = sorted(zip(xs, ys))
    found = []
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if (y0 < level) == (y1 < level):
            continue
        if x1 == x0:
            raise BenchError(f"two readings at {x0} lie on either side of {level}")
        found.append((x0 + (level - y0) * (x1 - x0) / (y1 - y0), y1 > y0))
    return found


def rising_trip(temps_c, comp_v, level_v):
    """The one temperature where the comparator output rises through level_v."""
    found = crossings(temps_c, comp_v, level_v)
    if len(found) != 1:
        raise BenchError(f"{len(found)} comparator transitions in {min(temps_c):g} C to {max(temps_c):g} C, one expected")
    trip, upward = found[0]
    if not upward:
        raise BenchError(f"the comparator output falls as the die warms, at {trip:.2f} C")
    return trip


def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    raise BenchError(f"{x} is outside the sweep")


def largest_difference_mv(first, second):
    """Largest |first - second| in mV over the sweep values that both runs hold, matched to 1e-6."""
    keys = {round(value, 6): reading for value, reading in first.items()}
    shared = [(keys[round(value, 6)], reading) for value, reading in second.items() if round(value, 6) in keys]
    if len(shared) < 2:
        raise BenchError(f"the two sweeps share {len(shared)} points, at least 2 expected")
    return max(abs(a - b) for a, b in shared) * 1e3


def span_mv(values):
    if not values:
        raise BenchError("no readings to take a span of")
    return (max(values) - min(values)) * 1e3


def settle(found):
    return {"settle_us": slower(required(found, "supply_start_us"), required(found, "en_start_us"))}


def margin(found):
    intended_state(required(found, "vref_v"), required(found, "ptat_ua"))
    dc_phase = required(found, "dc_phase_deg")
    if abs(dc_phase) > 45.0:
        raise BenchError(f"loop phase {dc_phase:.1f} deg at dc: the loop gain is not positive there")
    return {"phase_margin_deg": phase_margin(required(found, "phase_at_crossover_deg"))}


def flags(found):
    die = required(found, "die_c")
    read = [required(found, f"flag_code{code}") for code in range(CODES)]
    errors, counted = flag_errors(die, [int(flag) if flag in (0, 1) else flag for flag in read])
    try:
        step = hysteresis.falling_step(found)
    except hysteresis.StepError as error:
        raise BenchError(str(error)) from None
    return {"codes_counted": counted, "flag_errors": errors, **step}


COMMANDS = {"settle": settle, "flags": flags}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: measure.py {'|'.join(COMMANDS)}", file=sys.stderr)
        return 2
    try:
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        results = COMMANDS[argv[1]](figures(log.read_text()))
    except (KeyError, OSError) as missing:
        print(f"measure: no run log to read ({missing})", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
